set -euo pipefail
cd "$(dirname "$0")/.." && exec tclsh tests/all.tcl "$@"
