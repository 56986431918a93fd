# Production trim

## Design

The switch has a 3-bit trim code TRIM[2:0] that sets a capacitor bank at the antenna node. Code 4 is the untrimmed default. At production we simulate or measure the switch at each of the eight codes in both states and keep the code that gives the best match at the antenna.

For each code we take |S11| in dB at 1, 3 and 5 GHz in the transmit and the receive state, and keep the worst of these six values. We pick the code whose worst value is lowest. When two codes have the same worst value, the lower code wins. Codes within 1e-9 dB of each other count as equal, so that rounding in the file formats cannot decide the code.

## Normal operation

Each code and state gives one 3-port Touchstone file with port 1 at the antenna, port 2 at TX and port 3 at RX, all referred to 50 ohm. The files are named `tx_code<N>.s3p` and `rx_code<N>.s3p` with N from 0 to 7. We pass them in any order.

```
tclsh trim/trim.tcl results/tx_code*.s3p results/rx_code*.s3p
```

The command prints three lines and exits with status 0.

| Line | Meaning |
| --- | --- |
| `trim_code = N` | chosen code |
| `s11_code4_db = X` | worst S11 at code 4, before trim, 4 decimals |
| `s11_trim_db = Y` | worst S11 at the chosen code, after trim, 4 decimals |

Not every code has to be present. Code 4 must be there, and each code that is there needs both states.

Other Tcl code sources `trim/trim.tcl` and calls the procedures of namespace `::trim`. Sourcing the file has no other effect.

| Procedure | Result |
| --- | --- |
| `trim::read_touchstone path` | dict from frequency in Hz to the 3x3 S matrix, a row-major list of nine `{re im}` pairs |
| `trim::s11_db data freq` | 20 log10 \|S11\| at the point within 1 ppm of `freq` |
| `trim::choose files` | dict with `code`, `s11_code4_db`, `s11_trim_db` and `worst`, a dict from code to worst dB |

## Input files

We read Touchstone version 1 files. The option line must give all of the unit (Hz, kHz, MHz or GHz), the parameter type S, the format (RI, MA or DB) and `R 50`, in any order and any case. We do not fall back on the Touchstone defaults, because a file without a full option line is more likely broken than meant. Comments start with `!`.

The 19 values of a frequency point may be wrapped over lines in any way that keeps each complex pair on one line. A line that begins a frequency point holds the frequency and whole pairs, so it has an odd number of values, and a continuation line has an even number.

## Errors

The reader stops at the first problem and names the file, and the line where one applies. The command then prints `trim: <message>` on stderr and exits with status 1. We treat these cases as errors.

- The file is missing, or its suffix is not `.s3p`.
- The option line is missing, incomplete, repeated or not for S parameters at 50 ohm.
- A frequency point has fewer or more than 9 complex values, or every point has the count of values of a file with another number of ports.
- A value is not a number.
- A frequency does not increase.
- A file lacks 1, 3 or 5 GHz.
- A file name is not of the form above, a code lacks one state, a file is given twice or code 4 is absent.

## Tests

We run the tests with `bash tests/run_tests.sh` from any directory. The cases in `tests/cases/trim/` are small hand-written files. The set `known` has answers worked out by hand, and `known_ma`, `known_db` and `known_hz` hold the same data in other formats and units. The set `tie` has two codes with equal worst S11, and `bad` holds one broken file per error.
