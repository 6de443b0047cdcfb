# leoquietpad

leoquietpad is a two-pad 3.3 V output driver hard macro on SKY130 for the parallel data and
management port of an optical-link transceiver. Each pad drives 50 pF through its own 10 nH bond
with 20-80 % edges of 3 to 7 ns at every corner, while two pads falling together bounce their
shared 10 nH ground bond by at most 450 mV at the fast corner. The pull-down follows the
technique of "A Low-Power SDRAM Output Buffer with Minimized Power Line Noise and Feedthrough
Current" (J. H. You, 2002, section II.2): a small NMOS starts the fall, and the pad voltage, fed
back through two transistors on the quiet ground, throttles the main NMOS gate so that its
current ramps instead of stepping. A current-starved, break-before-make pre-driver fed by a
weak-inversion beta-multiplier bias keeps that ramp across corners, and a segmented PMOS pull-up
drives the rising edge. The pad side uses g5v0d10v5 devices. PD puts both pads in high impedance
and turns the bias off, and a wake-up sequencer (SystemVerilog) holds the pads off after PD is
released until the bias has settled. RDY (1.8 V) is high only while the bias is powered and
VDDIO_Q is above its trip, and a low RDY clears the sequencer like PD, so that a supply event
with PD low also restarts the count.

## Block diagram

```
 core 1.8 V (VCCD/VSSD)     | quiet 3.3 V (VDDIO_Q/VSSIO_Q)                     | stacks, per pad
 CLK --> wake_seq --EN--+         (pd, rdy)
 PD ---+---------------- [EN & !PD] --> ls_1v8_3v3_safe --ENH----------+
       +--[!PD]-------------------------> ls_1v8_3v3_safe --PDBH,PDH--> [bias] --VBN,VBP--+
 RDY <-- ls_3v3_1v8 <--RDYH-- supply_ok <--PDBH, VDDIO_Q level
                                                     decap_q (VDDIO_Q-VSSIO_Q)
 D0 ----------------------------------> ls_1v8_3v3 --IN--> [predrv --PG,PGL <--> [pullup]   (VDDIO0) --+-- DQ0
                                                    (ENH,VBN,VBP) --NG,NGM <--> pulldown] (VSSIO0) --+
 D1 --- the same slice, on VDDIO1/VSSIO1 ------------------------------------------------------------ DQ1
```

Drawn cells are in square brackets: predrv and pulldown together form `pdslice`, the drawn core
of each pad; the bias and the pull-up are drawn on their own. Every other block is a schematic.

| drawn cell | script | size | its own sign-off |
|---|---|---|---|
| `pdslice` | layout/pdslice.tcl | 139.1 x 109.9 um | `signoff/pdslice.toml`: DRC, LVS, one row on the slice alone (`slice.fall_ns`) |
| `bias` | layout/bias.tcl | 109.8 x 96.3 um | `signoff/bias.toml`: DRC, LVS, one row on the bias alone (`start.settle_ns`) |
| `pullup` | layout/pullup.tcl | 30.5 x 26.4 um | `signoff/pullup.toml`: DRC, LVS, one row on the pull-up alone (`rise.rise_ns`) |

| cell | ports |
|---|---|
| `leoquietpad` | D0 D1 EN PD RDY DQ0 DQ1 VCCD VSSD VDDIO_Q VSSIO_Q VDDIO0 VSSIO0 VDDIO1 VSSIO1 |
| `dqslice` | D EN VBN VBP DQ VCCD VSSD VDDIO_Q VSSIO_Q VDDIO VSSIO |
| `pdslice` (drawn) | IN EN VBN VBP PG PGL PAD VDDIO_Q VSSIO_Q VDDIO VSSIO |
| `predrv` | IN EN VBN VBP PG PGL NG NGM VDDIO_Q VSSIO_Q VDDIO VSSIO |
| `pullup` (drawn) | PG PGL PAD VDDIO VSSIO |
| `pulldown` | NG NGM PAD VSSIO VSSIO_Q |
| `bias` (drawn) | PD PDB VBN VBP VDDIO_Q VSSIO_Q |
| `decap_q` | VDDIO_Q VSSIO_Q |
| `ls_1v8_3v3`, `ls_1v8_3v3_safe` | A Y YB VCCD VSSD VDDIO_Q VSSIO_Q |
| `supply_ok` | PDB RDYH VDDIO_Q VSSIO_Q |
| `ls_3v3_1v8` | A Y VCCD VSSD |
| `wake_seq` | clk pd rdy en |

![pdslice layout](doc/pdslice_layout.png)

![bias layout](doc/bias_layout.png)

![pullup layout](doc/pullup_layout.png)

## Results

The figures come from the CI run of commit ed679eb (`make check` on a clean clone, 2026-12-24,
3443 s on 8 cores). Every figure of the whole macro is simulated with the drawn pull-down slice,
bias and pull-up extracted from their layouts (capacitance only) and every other block as a
schematic; `supply_ok` and `ls_3v3_1v8` are also judged on their own block benches (schematic).
The corners are tt (3.3 V, 27 C), ss_hot (3.0 V, 85 C), ss_cold (3.0 V, -40 C) and ff_cold
(3.6 V, -40 C), with the resistor and capacitor corners of the process corner; mismatch is 20
fixed-seed samples (30 for the monitor's trip). The wake-up sequencer runs with its shipped
HOLD = 17. The last column gives the same row in the CI run of commit 1402138 (schematic bias
and pull-up, HOLD = 14, the mirrored monitor, the benches' earlier step limits and tolerances);
a row that did not exist then names the run that gave its previous figure.

| row | limit (target) | worst | where | at tt | previous (1402138), worst |
|---|---|---|---|---|---|
| fall time, 20-80 % at the load | 3-7 ns | 6.04 ns | ss_hot | 4.85-5.06 ns | 5.96 ns (ss_hot) |
| fall time at the fast corner | (>= 4.0 ns) | 4.41 ns | ff_cold | - | 4.28 ns |
| rise time, 20-80 % at the load | 3-7 ns | 3.79 ns; 6.04 ns | ff_cold; ss_hot | 4.79-4.80 ns | 3.64 ns (ff_cold) |
| shared-ground bounce, two pads, above / below ground | <= 450 mV (stretch 300 mV; 220 mV each) | +176 / -171 mV | ff_cold | +146 / -112 mV | +193 / -177 mV |
| peak dI/dt of each pad's stack current, ramp / landing | (<= 11 mA/ns at ff_cold) | 9.42 / 8.54 mA/ns | ff_cold | 7.25 / 5.60 mA/ns | 9.65 / 8.85 mA/ns |
| load undershoot after a fall | (>= -0.2 V) | -0.170 V | ff_cold | -0.067 V | -0.178 V |
| crowbar charge per edge | <= 8 pC | 0.050 pC | tt | 0.050 pC | 0.036 pC |
| settling to 10 % of VDDIO | <= 10 ns | 4.85 ns | ss_hot | 3.45-3.70 ns | 4.68 ns |
| power-down VDDIO leakage | <= 1 uA | 0.036 uA | ff_cold, 85 C | - | 0.036 uA |
| enabled idle VDDIO current | <= 100 uA (70 uA) | 64.1 uA | tt | 64.1 uA | 68.8 uA |
| wake-up, PD release to first good edge | <= 500 ns | 441.8 ns | ss_cold | 376.9-415.0 ns | 380 ns (ss_hot; HOLD = 14) |
| hold margin, bias settled before enable | >= 0 ns (40 ns) | 55.3 ns | ff_cold | 115.2 ns | 98.4 ns (ss_hot; HOLD = 14) |
| PD release to RDY | (<= 30 ns) | 30.02 ns (missed) | ss_cold | 11.0-11.2 ns | 30.5 ns (missed) |
| bias settling after each start-up event, both lines | <= 500 ns (150 ns) | 276.3 ns (target missed) | ss_cold | 234.6 ns | 233.6 ns |
| bias final current against a started copy | +-2 % | -0.0044 % | ss_hot | -0.0028 % | -0.0027 % |
| bias overshoot before enable | (<= 20 %) | 87.0 % (missed) | ff_cold | 17.8 % | 21.3 % (missed) |
| bias-line kick | (<= 10 mV) | 99.9 mV (missed) | tt | 99.9 mV | 105.8 mV (missed) |
| quiet-rail excursion | (<= 100 mV) | 84.3 mV | ff_cold | 54.1 mV | 72.7 mV (20 ps steps, which read the ring 12 % low) |
| PRBS7 bit errors, both pads | 0 | 0 | every corner | 0 | 0 |
| fall over mismatch at tt, ss_cold, ff_cold | 3-7 ns (3.3-6.3 ns) | 4.77-5.22, 5.02-5.75, 4.26-4.96 ns | - | - | 4.66-5.02, 4.82-5.44, 4.09-4.72 ns |
| rise over mismatch at tt, ss_cold, ff_cold | 3-7 ns (3.3-6.3 ns) | 4.76-4.85, 5.05-5.18, 3.74-3.88 ns | - | - | 4.57-4.68, 4.84-4.98, 3.58-3.72 ns |
| fall's sigma over mean, each sample's mean fall | (<= 2 %) | 2.62 % (missed) | ss_cold | 1.47 % | 2.04 % (missed, ff_cold) |
| bias unit-current sigma, 20 samples at tt (`bias_lines_tb`, block bench) | (<= 2 %) | 3.7 % VBN, 4.2 % VBP (missed) | tt | - | 10.4 % VBN, 8.9 % VBP |
| power events: hold margin after each event | >= 0 ns | 84.3 ns (VDDIO dip) | tt | 84.3 ns | 81.0 ns (VDDIO ramp, ss_hot; HOLD = 14) |
| power events: bias final current | +-2 % | 3.87 % (VDDIO stopped at the trip; missed) | ss_cold | 1.88 % | 1.56 % |
| power events: RDY high while RDYH low | 0 ns | 0 ns | every corner | 0 ns | 0 ns |
| power events: RDY falls after the enable, ramp stopped 10 mV above the trip | 0 | 0 | every corner | 0 | 0 |
| supply_ok: rising / falling trip (block bench) | <= 2.9 V / >= 2.0 V | 2.85 V / 2.13 V | ss_cold / ss_hot | 2.49 V / 2.23 V | 2.88 V / 2.13 V (the two-device load, signoff sim on the tree of ba9f27a) |
| supply_ok: rising trip over mismatch, mean plus three sigma, 30 samples | < 3.0 V | 2.92 V; 2.78 V | ss_cold; tt at -40 C and 3.0 V | - | 2.95 V; 2.77 V (same); 3.39 V; 3.21 V with the mirrored monitor (signoff sim on the tree of 36e2593) |
| RDY after a power-up to 3.0 V with PD low, 20 samples | >= 0.9 of VCCD | 1.0 in every sample | ss_cold | - | 1.0 in every sample (the two-device load, signoff sim on the tree of ba9f27a); 0 in 2 of 30 samples with the mirrored monitor (36e2593) |
| supply_ok: hysteresis, deglitch (block bench) | >= 200 mV, 30-50 ns | 235 mV, 32.6-46.8 ns | ff_cold; ff_cold-ss_cold | 267 mV, 39.1 ns | 219 mV, 33.1-46.7 ns (the two-device load, signoff sim on the tree of ba9f27a) |
| supply_ok: first high on a ramp from 0 V, and on one that rises to 1.9 V fast and goes on slowly (block bench) | >= 2.0 V | 2.50 V | ss_hot | 2.55 V | 2.53 V (ba9f27a, first ramp only); 1.94 V at tt on the second ramp (the two-device load, signoff sim in the tree of c10a76b with this bench) |
| supply_ok: RDYH after a release at 2.35 V, fraction of the supply (block bench) | <= 0.5 | 0.0001 | every corner | 0.0001 | 1.07 at tt (the two-device load, same) |
| supply_ok: current in power-down / enabled (block bench) | <= 10 nA / <= 5 uA | 0.12 nA / 4.44 uA | ss_hot / ff_cold | 0.07 nA / 2.91 uA | 0.12 nA / 4.11 uA (the two-device load, signoff sim on the tree of ba9f27a) |
| ls_3v3_1v8: RDY falling at VCCD 0.9 V | <= 15 ns | 3.36 ns | ss_hot | 2.69 ns | 3.36 ns |
| ls_3v3_1v8: RDY under VCCD/2 with A low (ramps; core returns in 20 ns-10 us) | >= 0 V | 0.248 V; 0.238 V | tt; ss_cold | 0.248 V; 0.248 V | 0.248 V; 0.239 V |
| model bounce error against the two-pad run | <= 15 % | +4.0 % (model high) | ss_hot | +1.5 % | 10.7 % (model high, ff_cold; one slice on the model's bias lines) |
| data-dependent jitter, PRBS7 (model; stretch, and 1 ns at the slow corners) | <= 1 ns | 1.19 ns (missed) | ss_cold | 0.63 ns | 0.82 ns (ss_hot) |
| sequencer bench and reset test | 0 failures, 0 unknown outputs | 0, 0 | logic (Icarus) | - | 0, 0 |
| sequencer flow: violations, setup, hold slack | 0, >= 0, >= 0 | 0, 1.73 ns, 0.11 ns | ss -40 C 1.60 V; ff -40 C 1.95 V | - | 0, 1.57 ns, 0.11 ns |

The bias unit-current sigma comes from `signoff sim benches/blocks/blocks.toml bias_lines_tb
--corner tt --samples 20` on this bias (schematic pre-drivers), not from CI, and the previous
run's from the same bench on the old bias. Each drawn cell's own sign-off (`signoff/pdslice.toml`,
`signoff/bias.toml`, `signoff/pullup.toml`) gives SIGNOFF PASS in the same CI run: zero DRC
errors in KLayout's and Magic's decks, LVS match, and each cell's own bench over the four
corners. The open items, with their best figures and attempts, are listed in
`signoff/pending`; the crossings of the specification's ranges are in `doc/crossings.md` (the
monitor's rerun with its one-device load; the other blocks' not rerun on this revision), and
the datasheet generated from this run is `doc/datasheet.md`.

The plot below comes from `make demo` on commit f58c2c0 (prbs at tt, pull-down slice
extracted), before this revision's slice and bias.

![PRBS7 at tt](doc/prbs_tt.png)

### Bounce and jitter model

The two model rows above and the table below come from the same CI run of ed679eb (the model
bench at the four corners; pull-down slice, bias and pull-up extracted).

The model (`leoquietpad/model.py`) takes each stack of one pad from three single-pad runs
(`benches/model/single.sp`). Each has the real bias, 10 nH to the pad's 50 pF load, and the
macro's second slice on the same bias lines, enable and quiet rails, on its own 10 nH bonds and
load. In two runs the second slice's data is low and the measured pad's stack bonds are 10 nH
or 0.1 nH; in the third (together) the second slice makes the measured pad's edges, with 0.1 nH
stack bonds. From the static runs the model takes the peak current, the bare run's current from
where it leaves zero to its peak (smoothed over 0.2 ns, every 0.02 ns), the stack's V/I through
the landing and after its current reverses, and the delay to mid-swing on both bonds; from the
together run, the ramp and peak current of an edge that both slices make. It then integrates
both pads on the shared bonds. Each stack ramps as the bare run's current (the together run's
where the other pad makes the same edge within 1 ns), degenerated by its shared bond
(I = ramp(t) - G L dI/dt), until its pad reaches the line V = R(0) I. From there it is a
resistor that follows the single pad's V/I (every 0.05 ns from the current's peak, by the time
since that release), and the final resistance once its current has reversed. In the model the
degeneration is a lag of G L, so G is read from the lag the bond gives the transistors: how much
later the single pad's load reaches mid-swing on the 10 nH bonds than on the 0.1 nH ones,
G = (t_bonded - t_bare) / 9.9 nH. Each delay is set so that the model reaches mid-swing where
the run does (the together stacks on the 0.1 nH bonds). The bench then runs both pads as
transistors, falling together twice, and compares the two bounce peaks of each sign with the
model's.

| corner | bounce, transistors (+/-), second edge | bounce, model (+/-) | error (+/-), worst edge | mid-swing later on 10 nH, down / up | degeneration, down / up | DDJ, rise minus fall (model) | DDJ, transistor `prbs` |
|---|---|---|---|---|---|---|---|
| tt | 146.8 / 112.1 mV | 149.0 / 111.8 mV | +1.5 / -0.4 % | 0.098 / 0.065 ns | 9.9 / 6.6 mS | 0.63 ns, +0.37 ns | not run |
| ss_hot | 112.2 / 61.5 mV | 116.6 / 61.2 mV | +4.0 / -0.7 % | 0.088 / 0.078 ns | 8.9 / 7.8 mS | 0.94 ns, +0.79 ns | 0.99 ns, +0.70 ns |
| ss_cold | 105.4 / 112.5 mV | 107.5 / 112.5 mV | +2.0 / -0.4 % | 0.115 / 0.056 ns | 11.6 / 5.6 mS | 1.19 ns, +0.77 ns | 1.30 ns, +0.71..+0.77 ns |
| ff_cold | 177.6 / 171.4 mV | 181.4 / 171.5 mV | +2.2 / -0.6 % | 0.128 / 0.074 ns | 12.9 / 7.5 mS | 0.49 ns, -0.05 ns | not run |

The DDJ is the peak-to-peak delay of every edge of both pads over four PRBS7 periods, DQ1 three
bits behind DQ0. The transistor column is `signoff sim signoff/leoquietpad.toml prbs --corner X`
on the tree of commit ac1e6e8 (the same circuits, the benches' earlier step limits), read as the
same figure: each edge's delay from the data buffer's output to its load's mid-swing, after the
preamble, peak to peak; its own `skew_ns` is the rise minus fall. **At ss_cold the model's DDJ
reads 1.19 ns, over the 1 ns design target, and the transistors' 1.30 ns is over it too: the
rise comes about 0.7 ns after the fall (review R24).** The model reads 0.11 ns under the
transistors at ss_cold and 0.05 ns under at ss_hot; edge by edge its edges lie within -0.25..+0.09 ns of the transistor
bench's at ss_hot and ss_cold, the early ones falls (a fit on the single-pad runs of 7739b1a,
before the decks' present step limit and tolerances).

Each slice's edge kicks the shared bias lines (VDDIO_Q - VBP rises by 110 mV at ff_cold when
both pads fall, by 52 mV when one does), which speeds every slice's gate ramp: in the together
run the pull-down peaks at 25.96 mA against 24.59 mA and ramps at 10.19 mA/ns; the together run
gives the model that ramp.

![Bounce, transistors and model, ff_cold](doc/bounce_model_ff_cold.png)

The plot comes from `python3 -m leoquietpad.plot_model` on the ff_cold run of `signoff sim` of
the model on the tree of b6a7920 (as `make model-plot` makes it; the decks' earlier step limit). The model's ramp follows the transistors' through the ramp
and the landing; the transistors' ground rings over it by about +-10 mV. After the landing both
ring back by about 40 mV.

## Tools and commands

The project needs `signoff`, the sign-off command of this workplace, which judges every row of
`signoff/pdslice.toml` and `signoff/leoquietpad.toml` against the locked limits. Only a run whose
last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is
listed in `signoff/pending`. It also needs ngspice 45 with XSPICE and its Icarus co-simulation
library, Icarus Verilog, Magic with the SKY130 PDK under `PDK_ROOT`, the OpenROAD flow scripts
under `FLOW_HOME` (with Yosys, OpenROAD and KLayout), Python 3 with NumPy, and GNU make. The Makefile installs pytest and Matplotlib from PyPI.

| command | what it does |
|---|---|
| `make layout` | draws the drawn cells (`pdslice`, `pullup`, `bias`) with Magic into `build/layout/CELL.gds` |
| `make demo` | builds wake_seq and the layout, runs the PRBS7 bench at tt and writes `doc/prbs_tt.png` (both loads and VSSIO) |
| `make check` | installs the Python packages, builds wake_seq and the layout, runs the tests, runs `signoff run` on each drawn cell's configuration (`signoff/pdslice.toml`, `signoff/pullup.toml`, `signoff/bias.toml`) and on `signoff/leoquietpad.toml`, then prints the spec table, `signoff/pending` and its wall time; this is the test command of CI |
| `make seq_sim` | the sequencer's self-checking Icarus bench with its reset test (`tb/`), as the `seq_sim` bench runs it |
| `make seq_flow` | wake_seq through the stock OpenROAD flow (sky130hd) into `build/seq_flow`, KLayout's and Magic's DRC, timing in the kit's slow and fast views at -40 and 100 C with 5 % derate, as the `seq_flow` bench runs it (about 80 s) |
| `make model-plot` | runs the model bench at ff_cold and writes `doc/bounce_model_ff_cold.png` (shared-ground bounce, transistors and model) |
| `make crossings` | outside CI: each block's shortest bench once at each crossing of the specification's ranges (`benches/crossings.toml`); the figures are recorded in `doc/crossings.md` |

While designing, one bench runs at one corner with
`signoff sim signoff/leoquietpad.toml BENCH --corner tt --samples 0` (benches: switching, prbs,
wake, supply, bias_start, model, the power events pe_vddio_up, pe_vccd_up, pe_vddio_dip,
pe_vccd_dip09, pe_vccd_dip0, pe_trip_stop, rdy_power_up (the macro powered up to the corner's
VDDIO with PD low; its row runs 20 mismatch samples at ss_cold), and the block benches
supply_ok_tb, supply_trip_tb (the trips on a slow ramp; its rows run 30 mismatch samples) and
ls_3v3_1v8_tb; `--schematic` simulates the drawn cells' schematics instead of their
extraction). The block benches in `benches/blocks/` run the same way with
`benches/blocks/blocks.toml`; `benches/blocks/drawn.toml` holds the drawn slice's benches run
outside CI (`slice_straps`: the straps' resistance lumped in series with PAD and VSSIO).

## Repository

| folder | contents |
|---|---|
| `spice/` | one block a file, hand-written subcircuits |
| `layout/` | one Magic script a drawn cell, their shared drawing procedures (`draw.tcl`), and the script of their pictures (`png.py`) |
| `rtl/` | wake_seq |
| `tb/` | wake_seq's self-checking bench and its run script |
| `flow/` | wake_seq's OpenROAD configuration, SDC, timing and DRC scripts, and the reader of their reports |
| `benches/` | whole-macro decks, the package include, the solver tolerances they share (`tolerances.spice`), the started reference bias, the slice bench, the PRBS7 stimulus (generated by `python3 -m leoquietpad.prbs`); the power-event decks (`pe_*.sp`), their shared include `power_events.spice` and the bench-only sequencer wrapper `wake_seq_worst.sv`; block benches in `benches/blocks/`; the model bench's single-pad and two-pad decks in `benches/model/`; the crossings configuration |
| `leoquietpad/` | measurement module, post scripts of the benches, PRBS7 generator, plots, the bounce and jitter model (`model.py`) and its command bench (`model_bench.py`) |
| `tests/` | tests of the measurement code, the model, and the sequencer's bench and flow scripts; `tests/cases/` their own inputs; `tests/faults/` the planted faults |
| `signoff/` | the configurations, the locked limits (copies) and `pending` |
| `doc/` | design review, design notes, crossings, plots |
