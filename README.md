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

```
              L_ant           S_tx            L_tx1              L_tx2
ANT o---^^^^^^^---+---[stack]---+---^^^^^^^---+---^^^^^^^---o TX
                  J             t1            t2
                  |                           |
             [trim bank]              [shunt] + [MIM]
                  |                           |
                 VSS                         VSS
                  J   S_rx            L_rx1              L_rx2
                  +---[stack]---+---^^^^^^^---+---^^^^^^^---o RX
                                r1            r2
                                              |
                                      [shunt] + [MIM]
                                              |
                                             VSS

TXRX o--[buffer pair]--> ctx (S_tx and RX shunt gates), crx (S_rx and TX shunt gates)
TRIM[2:0] o------------> trim switch gate resistors
```

The on series cell is a few ohms, so J and the inner end of the on arm form
one line node. J carries 659 fF at tt on the extracted core (jnode bench), and
the line is built around it with 0.75 nH half sections at the ports and 1.5 nH
between J and the shunt node of each arm. The inductors are lumped models with
Q = 12 at 5 GHz and lie outside the drawn core.

## Drawn core

The transmit core (S_tx, the TX shunt cell with its line capacitor, the trim
bank, and every gate, body and well-feed resistor) is drawn in Magic Tcl from
the kit's device generators. Each device sits in its own p-well island, the
four islands of a cell two by two in one deep n-well, and each well ring
reaches VDD only through its own feed resistor. J, t1 and t2 are 10 um straps
on metal 4, and the seven identical trim units sit in one row, grouped
2 1 2 0 2 1 2. Each trim switch carries its two division capacitors over its
two upper devices, so their wiring stays inside the switch. The finger buses
of the series and shunt cells carry 4 um of metal 3 along their length, which
keeps the series cell's wiring to 3.1 ohm. The core is 266
by 162 um (43,206 um2, `signoff run signoff/txcore.toml`). The picture shows
the wells, metals and MIM layers of the built GDS (`make picture`), with S_tx
on the left, the trim switches 0, 1 and 2 in the middle under the unit row,
and the shunt cell with its line capacitor on the right.

![transmit core](doc/txcore.png)

The receive arm and the buffer pair stay schematic. The receive arm's cells are
drawn as the transmit core's would be, so they take the same measured junctions
and carry the finger metal and the wiring resistance as estimates.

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
and the two outputs' tones cross at 9.0 to 13.1 dB below their on amplitudes
(sequence bench, extracted core). The datasheet defines both figures.

## Results

Every figure below comes from the last whole run of `signoff run
signoff/urbswt.toml` at the four corners (tt, ss_hot, ss_cold, ff_hot) with
the transmit core extracted from its layout, with its wiring capacitance, the
wiring resistance of its RF nets and of vss, and its junctions measured on the
drawn core. The receive arm and the buffer pair are schematics, and the
receive arm carries its finger metal and its wiring as estimates taken from
the transmit core. signoff's own table calls these rows met on the
schematic, because not every listed cell is drawn. The limits are the
specification's.

| row | limit | worst | corner | bench | netlist | run |
|---|---|---|---|---|---|---|
| insertion loss, 0.1 to 5 GHz, after trim | at most 2.5 dB | 2.12 dB | ss_hot | trim | extracted core | sign-off |
| return loss (S11), 0.1 to 5 GHz, after trim | at most -10 dB | -16.2 dB | ss_hot | trim | extracted core | sign-off |
| isolation, 0.1 to 5 GHz | at least 25 dB | 27.0 dB | ss_hot | trim | extracted core | sign-off |
| insertion loss, 20 mismatch samples at tt and ss_hot | at most 2.5 dB | 2.12 dB | ss_hot | trim | extracted core | sign-off |
| isolation, 20 mismatch samples at tt and ss_hot | at least 25 dB | 27.0 dB | ss_hot | trim | extracted core | sign-off |
| input P1dB at 2.4 GHz | at least 12 dBm | at least 24 dBm | every corner | power | extracted core | sign-off |
| switching time | at most 250 ns | 129 ns | ss_hot | sequence | extracted core | sign-off |
| quiescent current, judged at tt | at most 2 uA | 0.0028 uA | tt | quiescent | extracted core | sign-off |
| TX-RX-TX gain error at tt | at most 0.2 dB | 0.008 dB | tt | sequence | extracted core | sign-off |
| TX-RX-TX gain error | at most 0.2 dB | 0.011 dB | ss_cold | sequence | extracted core | sign-off |
| model insertion loss at 2.4 GHz against the transistors | at most 0.25 dB | 0.0007 dB | ff_hot | model | model against the extracted core | sign-off |
| stretch: input P1dB | at least 15 dBm | at least 24 dBm | every corner | power | extracted core | sign-off |
| stretch: insertion loss at 5 GHz | at most 1.8 dB | 2.12 dB, missed | ss_hot | trim | extracted core | sign-off |

The 5 GHz stretch row is missed at ss_hot (2.12 dB) and ss_cold (1.92 dB)
and met at tt (1.73 dB) and ff_hot (1.74 dB). The wiring of the drawn cells,
3.1 ohm through the series cell, costs about 0.3 dB at 5 GHz, and most of
what is left lies inside the kit's finger devices. Three recorded attempts
did not bring it back, so the row stays on the pending list with its best
figure (design notes, Wiring resistance of the RF nets).

The quiescent current at the other corners, from `signoff sim
signoff/urbswt.toml quiescent --corner C --samples 0`, is 0.0071 uA at
ss_hot, 0.00068 uA at ss_cold and 0.47 uA at ff_hot. The datasheet gives
every figure at every corner.

`signoff run signoff/txcore.toml` holds the drawn core on its own: DRC in
Magic and KLayout finds nothing, LVS matches, the project's extracted netlist
matches the schematic with its wiring resistors, and the transmit arm alone
(the core with its line inductors between 50 ohm ports, code 4) loses at most
1.91 dB from 0.1 to 5 GHz, at ss_hot, against the 2.5 dB limit.

The power bench runs at trim code 0, where every trim switch is off, and stops
at 24 dBm, where the gain has dropped by 0.69 to 0.81 dB, so its P1dB is a
lower bound. The rated input power, the highest level at which every off
device stays within 1.8 V peak, is below. At 12 dBm the worst off device
swings 0.52 to 0.63 V. Above the rated input the off devices exceed their
1.8 V rating, so the compression figures there describe the simulation and
not a level at which the switch may be used.

| corner | rated input | worst off device at 12 dBm |
|---|---|---|
| tt | 23.7 dBm | 0.58 V |
| ss_hot | 22.8 dBm | 0.63 V |
| ss_cold | 23.5 dBm | 0.52 V |
| ff_hot | at least 24 dBm | 0.60 V |

The trim runs at 27 C and 1.8 V with the corner's process. It sits at code 0
at tt and at both ss corners on the drawn core, so it has no step left below
nominal there, although S11 after trim is -16.2 dB or better at every corner.
Open items, with their reasons, are listed in signoff/pending.

## Behavioural model

The Verilog-A ladder, model/urbswt.va, is the system-level view of the switch,
with the top level's pins. It holds the five line inductors with their loss
for Q = 12 at 5 GHz, each switch cell as a conductance beside a capacitance,
the loads at J and at the shunt nodes, the three trim branches and the buffer
pair's mapping of TXRX to the two gate controls. Each cell moves between its
on and off values with a smooth function of its gate control. OpenVAF compiles
it in `make all`, and sign-off loads it into every ngspice run.

The model bench measures every block at 2.4 GHz at the corner, with the
transmit core extracted, writes the ladder's card, and compares the ladder
with the transistors at the trim code that the corner's process gets. The
ladder holds each cell at its 2.4 GHz values, so its loss reads about 0.3 dB
low at 5 GHz (doc/records.rst). The planted receive shunt cell tied to the
wrong control moves the bench's error to 10.9 to 12.4 dB, and sign-off's fault
check catches it on the model agreement row.

## Build and test

```
make all
make test
```

`.ci/run` does the same after it installs the packages that CI needs. The
datasheet for an integrator is [doc/datasheet.rst](doc/datasheet.rst).

## Use

`make all` draws the transmit core in Magic (layout/txcore.tcl, with the stack
cell in layout/stack4.tcl) and writes build/layout/txcore.gds. It then extracts
the core flat in Magic and writes the project's netlist of it,
build/layout/txcore.spice, with each device's fingers merged into one instance
and without the well plates that the island diodes replace. Last, it measures
each island and deep n-well on the layout and writes the junction file
build/layout/junctions.sp, whose committed copy is cells/junctions.sp
(`make cells/junctions.sp`). Every size of the core is set at the top of
layout/txcore.tcl.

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
gnuplot-nox), and CI does not run it.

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
| cells | one SPICE subcircuit a block: stack4, wells, trimbank, txcore, rxarm, ctlbuf, inductor and the top level urbswt, and the generated junction file |
| benches | the ngspice decks, the trim bench command and the Tcl measurements they share |
| trim | the production trim |
| model | the Verilog-A ladder and the script that writes its records |
| tests | tcltest suites, hand-written cases and the planted faults |
| signoff | the sign-off configuration, the locked limits and the pending list |
| layout | the Magic Tcl that draws the transmit core, its extraction, its junction file and its picture |
| doc | the datasheet and its plots with the script that draws them, the model records, the design review table, the design notes, the crossings note and the picture of the core |
