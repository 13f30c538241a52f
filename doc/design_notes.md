# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures come from the schematic (xschem netlists with estimated wire loads) through `signoff sim`.

## Comparator hysteresis from the SR latch on the latch nodes

The first comparator drove NAND gates straight from the latch nodes x1 and x2. At -0.49 mV the decision came out wrong. The NAND input capacitance depends on the gate's state, so the latch nodes were loaded unequally after each decision, and the trip point moved 1.35 mV towards the last decision (2.7 mV of hysteresis).

Fix: one small inverter on each latch node, feeding a NOR latch. Both latch nodes now see the same inverter input whatever the stored state, and the remaining shift is about 0.016 mV.

## ngspice control language

- `>` and `<` inside `let`, `if` and `while` are read as file redirection. The decks use `gt`, `lt`, `eq` and `ne`.
- `meas ... v(a,b)` fails inside `.control` with "no such vector". The decks build the difference with `let` first.
- `par('...')` is not available to `meas` inside `.control`. The power deck integrates vectors built with `let`.
- There is no `sum()`. The decks use `mean(x) * length(x)`.
- `linearize` starts a new plot, so scalars measured before it are reached as `tran1.NAME`.
- A device current is read as `@m.PATH.msky130_fd_pr__nfet_01v8[id]`, which ngspice cannot parse when an instance name holds brackets. The comparator's three tail devices are therefore separate instances (Mtail1 to Mtail3), which also keeps one mismatch draw each.

## Kit symbol pins

The kit's pfet symbols have the source at the top pin and the drain at the bottom, the reverse of the nfet symbols. Schematics drawn with the nfet's pin order netlist with drain and source exchanged. The simulation does not change, because the devices are symmetric and nf = 1 gives equal junction areas, but the netlists read wrong. Every leaf places its pfet labels by the pfet's own pin order.

## Poly resistor in the bias

res_xhigh_po stays at 442 k over 0 to 70 C in ngspice, although its model text carries a temperature coefficient of -1.47e-3 /K. res_high_po follows its coefficient (+0.05 %/K) and gives the right thermal noise in .noise. The bias uses res_high_po, 24 strips of 0.35 x 114 um (about 2.7 MOhm at tt), at about six times the length.

## Top-plate droop at ff, 70 C

The droop bench first read 0.256 LSB at ff against the 0.25 LSB limit. With the strobe held off the same bench reads 0.118 LSB. Two effects add up:

- The off top-plate switch leaks by gate-induced drain leakage in its pfet (gate at vdd, drain 0.64 to 0.86 V below it). The leakage follows the drain voltage and not the channel length (L = 0.35 and 1 um gave the same drift), so the top plate at vcm - 0.11 V leaks more than the reference input at vcm. Without the pfet the drift without strobes halves.
- With strobes the drift doubled, and most of that was not the circuit. At each strobe the kickback moves both held inputs by 19 to 38 mV and back, and ngspice's default reltol of 1e-3 left about 20 uV of false charge on the floating input each time. With reltol = 1e-5 and a tight chgtol the strobed bench reads 0.114 LSB, close to the 0.118 LSB without strobes. The kit's models carry no gate tunnelling (igcmod = 0), so no real charge reaches the inputs through the pair.

Fix: every bench runs at reltol = 1e-4 (set once in the sign-off configuration), which gives 0.146 LSB in this bench for 1.6 times the run time. The pfet's leakage is left as it is for now, because the row is met.

## State ring at gate level in ngspice

With the logic as kit cells (adc_gates), the first power runs read every code as 0. The one-hot ring lost its bit at the first clock edge. The kit cells' inner nodes hold less charge than ngspice's default chgtol, so the step control ignored them and took the clock edge in one step of several ns. Every flip-flop then saw its neighbour's new output as if there were no clock-to-output delay.

Fix, in three parts:

- The power deck sets chgtol = 1e-15 and trtol = 1 (the other decks have no kit cells and keep the defaults). With chgtol alone, or with the gear method, the ring still picked up or lost a bit at a clock breakpoint in the second or third conversion, with no clock edge at the flip-flop. With both options the three codes came out right and the power row was met (127 nW at tt), for 13 to 15 minutes of run time.
- A clock buffer (sky130_fd_sc_hd__clkbuf_2) at the clock pin gives every flip-flop one sharp edge, as a clock tree would.
- The ring corrects itself. Cycle 0 is entered only when cycles 0 to 8 are all idle, so a lost or doubled state bit clears within one conversion.

Under d_cosim a second problem showed. Icarus sets every input to 0 before time zero, so an rst_n held low from the start never made a falling edge and every output stayed unknown. The d_cosim top (syn/sar_logic_cosim.sv) delays rst_n by 1 ns, which gives the reset its edge.
