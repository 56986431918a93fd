# urbswt

urbswt is a broadband single-pole double-throw transmit/receive switch for the
antenna pin of a multi-band SKY130 transceiver, from 0.1 to 5 GHz. It sits
between the on-chip PA and LNA. Each throw is a lumped traveling-wave line. The
off-state capacitance of the shunt cells, the node capacitance at the antenna
junction J and series inductors form a 50 ohm artificial line, so one switch
serves every band up to 5 GHz. Every switch element is a stack of four
nfet_01v8 devices whose gates and bodies float through their own res_high_po
resistors, and each body is its own p-well island in a deep n-well. A 3-bit
MIM trim bank at J is set once at production.

## Block diagram

The dotted box is the whole core, the hard macro that an integrator places.
The five line inductors land on its pins j, t1, t2, r1 and r2 from outside.

```
              L_ant                     L_tx1                L_tx2
ANT o---^^^^^^^---+               +---^^^^^^^---+---^^^^^^^---o TX
                  |               |             |
  . . . . . . . . j . . . . . . . t1 . . . . . t2 . . . . . . . . . . core .
  :               |    S_tx       |             |                         :
  :               +---[stack]-----+     [shunt] + [MIM]                   :
  :               J                             |                         :
  :   [trim bank]-+-[bleed]                    VSS                        :
  :               |    S_rx                                               :
  :               +---[stack]-----+     [shunt] + [MIM]                   :
  :                               |             |                         :
  :          ctx, crx --[buffer pair]-------------------------------------:--- TXRX
  :                         trim lines -----------------------------------:--- TRIM[2:0]
  . . . . . . . . . . . . . . . . r1 . . . . . r2 . . . . . . . . . . . . .
                                  |             |
                                  +---^^^^^^^---+---^^^^^^^---o RX
                                       L_rx1         L_rx2

ctx drives S_tx and the RX shunt, crx drives S_rx and the TX shunt
TRIM[2:0] drive the trim switches' gate resistors
```

The on series cell is some 10 ohm with its wiring, so J and the inner end of
the on arm form one line node. J carries 598 fF at tt at code 4 on the whole
extracted core (jnode bench), and the line is built around it with 0.75 nH
half sections at the ports and 1.5 nH between J and the shunt node of each
arm. The inductors are lumped models with Q = 12 at 5 GHz and lie outside
the drawn core.

## Whole core

The whole core is drawn in Magic Tcl from the kit's device generators. The
transmit core (S_tx, the TX shunt cell with its line capacitor and the trim
bank) stands above a hub and the receive arm, flipped, below it, so that the
two series cells face each other across J. Each arm's cells stand on a band
that holds the J bar with the seven trim units, the trim lines, the control
tracks and a vss line on metal 5. Each shunt cell lies turned a quarter
below the arm's outer edge, so that its node strap and its vss strap both
face that edge, and the line capacitor sits at the node strap's far end.
J leaves on the left edge, t1 and t2 on the top edge and r1 and r2 on the
bottom edge, and the buffer pair sits at the right, where TXRX and TRIM
enter, away from the RF straps. Each device sits in its own p-well island,
the four islands of a cell two by two in one deep n-well, and each well ring
reaches VDD only through its own feed resistor. The finger buses of the
series and shunt cells carry 4 um of metal 3 along their length. The series
cells are 500 um a device, which centres the trim, and the shunt cells
600 um. The core is 340 by 315 um (107,310 um2, `signoff run
signoff/core.toml`), and its LEF pins are the integrator's. The picture
shows the wells, metals and MIM layers of the built GDS (`make picture`).

The returns of the line no longer cross the core. Each shunt cell's vss strap
and each line capacitor's bottom plate rise on metal 4 and 5 to a vss pin of
their own on the arm's outer edge, beside t2 or r2, and the trim switches, the
resistors, the bleed and the buffer pair return to the vss pin at the right
edge. The five vss pins are one net inside the core, and the LEF gives them as
one pin with five ports. The build lists each pin with the returns that it
carries and their drawn paths in build/layout/core.vss_pins.

| vss pin | edge | returns | drawn path inside the core |
|---|---|---|---|
| vss_tx_shunt | top | TX shunt cell's foot | 19.7 um of metal 4 and 5, 19.0 um wide |
| vss_tx_cap | top | TX line capacitor | 7.8 um across the plate, then 16.1 um of metal 4 and 5, 3.0 um wide |
| vss_rx_shunt | bottom | RX shunt cell's foot | 17.2 um of metal 4 and 5, 19.0 um wide |
| vss_rx_cap | bottom | RX line capacitor | 7.8 um across the plate, then 13.6 um of metal 4 and 5, 3.0 um wide |
| vss_trim | right | trim switches' feet, every resistor, the bleed and the buffer pair | 206 to 284 um, the band's vss line on metal 5 for the last 24 to 122 um |

![whole core](doc/core.png)

## Pins

| pin | direction | function |
|---|---|---|
| ANT | RF | antenna, 50 ohm |
| TX | RF | from the PA, 50 ohm, on when TXRX = 1 |
| RX | RF | to the LNA, 50 ohm, on when TXRX = 0 |
| TXRX | in | CMOS level, 1 = transmit |
| TRIM[2:0] | in | CMOS level, static trim code, 4 before trim |
| VDD | supply | 1.62 to 1.98 V, control and deep n-well |
| VSS | supply | ground, body and RF return |

Every RF node sits at 0 V DC, held by a 110 kohm bleed from J, so no DC may be
applied to a port. While the state changes, the two throws never both carry
half of their on amplitude. The throw overlap at -6 dB is 0 ns at every corner,
and the two outputs' tones cross at 10.5 to 13.0 dB below their on amplitudes
(sequence bench, sign-off run, whole extracted core). The datasheet defines
both figures.

## Results

Every figure below comes from the last whole run of `signoff run
signoff/urbswt.toml` at the four corners (tt, ss_hot, ss_cold, ff_hot), on the
whole core extracted from its layout: its wiring as Magic's resistance
network at the corner's metal and temperature, its wiring capacitance at the
corner's cap setting and its junctions measured on the drawn core, with the
five vss pins ideal. No row is simulated from a schematic. The run ended in
SIGNOFF PASS. The limits are the specification's.

| row | limit | worst | corner | bench | netlist | run |
|---|---|---|---|---|---|---|
| insertion loss, 0.1 to 5 GHz, after trim | at most 2.5 dB | 2.26 dB | ss_hot | trim | whole extracted core | sign-off |
| return loss (S11), 0.1 to 5 GHz, after trim | at most -10 dB | -14.5 dB | ss_hot | trim | whole extracted core | sign-off |
| isolation, 0.1 to 5 GHz | at least 25 dB | 29.4 dB | ss_hot | trim | whole extracted core | sign-off |
| insertion loss, 20 mismatch samples at tt and ss_hot | at most 2.5 dB | 2.26 dB | ss_hot | trim | whole extracted core | sign-off |
| isolation, 20 mismatch samples at tt and ss_hot | at least 25 dB | 29.4 dB | ss_hot | trim | whole extracted core | sign-off |
| input P1dB at 2.4 GHz | at least 12 dBm | at least 22 dBm | every corner | power | whole extracted core | sign-off |
| switching time | at most 250 ns | 164 ns | ss_hot | sequence | whole extracted core | sign-off |
| quiescent current, judged at tt | at most 2 uA | 0.0029 uA | tt | quiescent | whole extracted core | sign-off |
| TX-RX-TX gain error at tt | at most 0.2 dB | 0.003 dB | tt | sequence | whole extracted core | sign-off |
| TX-RX-TX gain error | at most 0.2 dB | 0.007 dB | ss_cold | sequence | whole extracted core | sign-off |
| model insertion loss at 2.4 GHz against the transistors | at most 0.25 dB | 0.009 dB | ff_hot | model | model against the whole extracted core | sign-off |
| stretch: input P1dB | at least 15 dBm | at least 22 dBm | every corner | power | whole extracted core | sign-off |
| stretch: insertion loss at 5 GHz | at most 1.8 dB | 2.26 dB, missed | ss_hot | trim | whole extracted core | sign-off |

The wiring as the chip sees it costs margin against the earlier star from one
vss label at nominal metal, which gave 2.01 dB and 30.5 dB at ss_hot. The
corner's contacts and vias, which rise 1.6 to 2.6 times at res high, carry
most of the loss, and the network's shared vss paths most of the isolation;
the vss pins at the returns win back about 3 dB of it (design notes, Wiring
kept as Magic's network, Wiring at the corner's metal, RF returns at their
own vss pins). The project's own targets of 2.2 dB and 28 dB at ss_hot are
met for isolation and missed for loss (2.26 dB), which stays open with its
attempts in signoff/pending.

The trim runs at 27 C and 1.8 V with the corner's process. It picks code 3
at tt, 0 at both ss corners and 6 at ff_hot. With the wiring capacitance at
the corner, J moves by about 8.5 trim steps from ss_hot to ff_hot, and at ss
codes 0 to 2 lie within 0.03 dB, where the lowest code wins the tie. The trim
therefore keeps no step on the low side at ss, which stays open in
signoff/pending. S11 before trim (code 4) is -13.0 dB at ss_hot and -16.2 dB
at tt.

The 5 GHz stretch row is missed at ss_hot (2.26 dB) and ss_cold (1.94 dB)
and met at tt and ff_hot (1.78 dB). Three recorded attempts did not bring it
back, so it stays on the pending list with its best figure.

The quiescent current at the other corners, from `signoff sim
signoff/urbswt.toml quiescent --corner C --samples 0` on the earlier
extraction, is 0.0072 uA at ss_hot, 0.00091 uA at ss_cold and 0.48 uA at
ff_hot. The datasheet gives every figure at every corner.

`signoff run signoff/core.toml` holds the whole core on its own: DRC in Magic
and KLayout finds nothing, LVS matches, the project's extracted netlist
passes the extraction check with its wiring networks, the LEF is true of the
layout, and the isolation from the antenna to the off port of the core with
its line inductors between 50 ohm ports (code 4, both states) is at least
29.97 dB from 0.1 to 5 GHz, at ss_hot, against the 25 dB limit. `signoff run
signoff/txcore.toml` holds the transmit core alone, whose arm loses at most
2.42 dB at ss_hot against the 2.5 dB limit.

The binding power bench runs seven levels to 22 dBm, where the gain has
dropped by 0.47 to 0.50 dB, so in sign-off P1dB and the rated input are at
least 22 dBm, the most that the operating conditions allow at TX. The power
characterisation bench (`make power-characterisation`, outside CI, whole
extracted core) adds levels above 22 dBm. They run at ngspice's default
relative tolerance, which reads the off devices' swing low, so they give no
rating.

The ground bench (`make ground`, outside CI, ss_hot, whole extracted core
with a port for each vss pin) gives what the integrator may add between each
vss pin and the chip's ground, beyond the estimated inductance of the core's
own returns: at most 267 pH (isolation) or at most 5.70 ohm (insertion loss).
The datasheet tables it.

Open items, with their reasons, are listed in signoff/pending.

## Behavioural model

The Verilog-A ladder, model/urbswt.va, is the system-level view of the switch,
with the top level's pins. It holds the five line inductors with their loss
for Q = 12 at 5 GHz, each switch cell as a conductance beside a capacitance,
the loads at J and at the shunt nodes, the three trim branches and the buffer
pair's mapping of TXRX to the two gate controls. Each cell moves between its
on and off values with a smooth function of its gate control. OpenVAF compiles
it in `make all`, and sign-off loads it into every ngspice run.

The model bench measures every block at 2.4 GHz at the corner on copies of
the whole extracted core, with ctx and crx held by sources so that each cell
is measured with both controls equal, writes the ladder's card, and compares
the ladder with the transistors at the trim code that the corner's process
gets. The ladder holds J as its load with every cell off and a step for each
series cell that turns on. The planted receive shunt cell tied to the wrong
control moves the bench's error to 10.4 to 11.5 dB, and sign-off's fault
check catches it on the model agreement row.

## Build and test

```
make all
make test
```

`.ci/run` does the same after it installs the packages that CI needs. The
datasheet for an integrator is [doc/datasheet.rst](doc/datasheet.rst).

## Use

`make all` draws the transmit core and the whole core in Magic
(layout/build.tcl, which draws the cell that CELL names, from layout/core.tcl,
layout/txcore.tcl, layout/rxarm.tcl, layout/arm.tcl, layout/ctlbuf.tcl and the
stack cell in layout/stack4.tcl) and writes their GDS to build/layout, with
the whole core's LEF and its list of vss pins. It then extracts each core flat
in Magic and writes the project's netlist of it, build/layout/core.spice and
build/layout/txcore.spice, with each device written as one finger repeated (m
and mult the finger count), and without the well plates that the island
diodes replace. The RF nets, the stacks' inner nets and vss are Magic's
resistance networks (`extresist`), reduced exactly onto every terminal, pin
and probed node by layout/network.tcl, with each resistor's scale and
temperature coefficients taken from the kit's r+c parameters of its classes
of metal and contact (one Magic run for each class, 1.1 times larger), and
every wiring capacitor scaled to the kit's cap corner between Magic's
largest and smallest corners. A second netlist, build/layout/core_pins.spice,
keeps each vss pin as a port of its own for the ground bench. Last, it measures each
island and deep n-well of the whole core on the layout and writes the junction
file build/layout/junctions.sp, whose committed copy is cells/junctions.sp
(`make cells/junctions.sp`). The arms' sizes are set at the top of
layout/arm.tcl, the trim bank's at the top of layout/txcore.tcl and the whole
core's at the top of layout/core.tcl.

`make run` simulates the switch at tt, bench by bench, and prints its figures.
`make test` runs the unit tests of the production trim, the bench
measurements and the layout scripts, then `signoff run` on every configuration
in signoff/. This is the project's test command, and CI runs it through
.ci/run.

`make records` runs the model bench at each corner with `signoff sim`, then
sweeps the Verilog-A ladder (model/urbswt.va, compiled by OpenVAF in `make
all`) from 0.1 to 10 GHz at every trim code with each corner's card, and writes
doc/records.rst. CI does not run it.

`make plots` runs the trim bench at tt and ss_hot and the sequence and power
benches at tt with `signoff sim` into build/plots, and doc/plots.tcl draws the
datasheet's PNGs in doc from those runs. It needs gnuplot (Debian's
gnuplot-nox), and CI does not run it. `make crossings` runs the crossings of
doc/crossings.rst, and CI does not run it either. The plots and the
crossings were last made on the extraction before its wiring became a
network at the corner's metal, and their figures are that extraction's.

`make power-characterisation` runs the power characterisation bench
(characterisation/power.toml) at every corner and writes its table to
build/characterisation/power.rst, and `make ground` runs the ground bench
(characterisation/ground.toml) at ss_hot into build/ground. Their
configurations lie outside signoff/, so neither sign-off nor CI runs them.

The sign-off command `signoff` is a tool that the project needs, together with
ngspice, OpenVAF, Magic, netgen, KLayout, tclsh with tcltest and the SKY130 kit under
`$PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that all that failed is on the pending list.

## Production trim

The trim procedure is trim/trim.tcl. It reads one 3-port Touchstone file a code
and state (`tx_code<N>.s3p`, `rx_code<N>.s3p`, port 1 ANT, 2 TX, 3 RX), picks
the code with the lowest worst-case |S11| over 1, 3 and 5 GHz in both states,
the lowest code on a tie, and reports S11 before trim (code 4) and after.

```
tclsh trim/trim.tcl tx_code*.s3p rx_code*.s3p
```

## Layout of the repository

| folder | contents |
|---|---|
| cells | one SPICE subcircuit a block: stack4, wells, trimbank, txcore, rxarm, ctlbuf, the whole core, inductor and the top level urbswt, and the generated junction file |
| benches | the ngspice decks, the trim, model, jnode and ground bench commands and the Tcl measurements they share |
| characterisation | the configurations of the power characterisation and ground benches, which neither sign-off nor CI runs |
| trim | the production trim |
| model | the Verilog-A ladder and the script that writes its records |
| tests | tcltest suites, hand-written cases and the planted faults |
| signoff | the sign-off configurations of the switch, the whole core and the transmit core, the locked limits and the pending list |
| layout | the Magic Tcl that draws the cores, their extraction with the wiring networks (extract.tcl, network.tcl), the junction file and the picture |
| doc | the datasheet and its plots with the script that draws them, the model records, the design review table, the design notes, the crossings note and the picture of the core |
