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
       +--[!PD]-------------------------> ls_1v8_3v3_safe --PDBH,PDH--> bias --VBN,VBP--+
 RDY <-- ls_3v3_1v8 <--RDYH-- supply_ok <--PDBH, VDDIO_Q level
                                                     decap_q (VDDIO_Q-VSSIO_Q)
 D0 ----------------------------------> ls_1v8_3v3 --IN--> predrv --PG,PGL <--> pullup   (VDDIO0) --+-- DQ0
                                                    (ENH,VBN,VBP) --NG,NGM <--> pulldown (VSSIO0) --+
 D1 --- the same slice, on VDDIO1/VSSIO1 ---------------------------------------------------------- DQ1
```

predrv and pulldown together form `pdslice`, the drawn core of each pad (layout/pdslice.tcl,
114.5 x 102.6 um); every other block is a schematic.

| cell | ports |
|---|---|
| `leoquietpad` | D0 D1 EN PD RDY DQ0 DQ1 VCCD VSSD VDDIO_Q VSSIO_Q VDDIO0 VSSIO0 VDDIO1 VSSIO1 |
| `dqslice` | D EN VBN VBP DQ VCCD VSSD VDDIO_Q VSSIO_Q VDDIO VSSIO |
| `pdslice` (drawn) | IN EN VBN VBP PG PGL PAD VDDIO_Q VSSIO_Q VDDIO VSSIO |
| `predrv` | IN EN VBN VBP PG PGL NG NGM VDDIO_Q VSSIO_Q VDDIO VSSIO |
| `pullup` | PG PGL PAD VDDIO |
| `pulldown` | NG NGM PAD VSSIO VSSIO_Q |
| `bias` | PD PDB VBN VBP VDDIO_Q VSSIO_Q |
| `decap_q` | VDDIO_Q VSSIO_Q |
| `ls_1v8_3v3`, `ls_1v8_3v3_safe` | A Y YB VCCD VSSD VDDIO_Q VSSIO_Q |
| `supply_ok` | PDB RDYH VDDIO_Q VSSIO_Q |
| `ls_3v3_1v8` | A Y VCCD VSSD |
| `wake_seq` | clk pd rdy en |

![pdslice layout](doc/pdslice_layout.png)

## Results

The figures come from the CI run of commit 14a1ab7 (`make check` on a clean clone, 2026-12-22,
2072 s on 8 cores). Every figure of the whole macro is simulated with the drawn pull-down
slice extracted from its layout (`pdslice`, capacitance only) and every other block as a
schematic; `supply_ok` and `ls_3v3_1v8` are also judged on their own block benches (schematic).
The schematic-slice column repeats the fall and bounce with `--schematic` (on commit f58c2c0,
whose slice and pull-up are those of this run; outside CI).
The corners are tt (3.3 V, 27 C), ss_hot (3.0 V, 85 C), ss_cold (3.0 V, -40 C) and ff_cold
(3.6 V, -40 C), with the resistor and capacitor corners of the process corner; mismatch is 20
fixed-seed samples.

| row | limit | worst | where | at tt | schematic slice, worst |
|---|---|---|---|---|---|
| fall time, 20-80 % at the load | 3-7 ns | 3.60 ns | ff_cold | 3.83-4.01 ns | 3.57 ns (ff_cold) |
| rise time, 20-80 % at the load | 3-7 ns | 3.54 ns | ff_cold | 4.56-4.58 ns | - |
| shared-ground bounce, two pads | <= 450 mV (stretch 300 mV) | 283 mV | ff_cold | - | 293 mV (ff_cold) |
| crowbar charge per edge | <= 8 pC | 0.019 pC | ff_cold | 0.005 pC | - |
| settling to 10 % of VDDIO | <= 10 ns | 5.25 ns | ff_cold | 3.51 ns | - |
| power-down VDDIO leakage | <= 1 uA | 0.037 uA | ff_cold, 85 C | - | - |
| enabled idle VDDIO current | <= 100 uA | 57.8 uA | tt | 57.8 uA | - |
| wake-up, PD release to first good edge | <= 500 ns | 360 ns | ss_cold | 320 ns | - |
| hold margin, bias settled before enable | >= 0 ns (target 40 ns) | 124.2 ns | ss_hot | 141.6 ns | - |
| PD release to RDY | <= 30 ns | 45.7 ns (missed, after a 2 ns PD pulse; 30.4 ns after the last release) | ss_cold | 16.9 ns | - |
| bias settling after each start-up event | <= 500 ns (target 150 ns) | 172 ns | ss_hot | 134 ns | - |
| bias final current against a started copy | +-2 % | -0.0025 % | tt | -0.0025 % | - |
| PRBS7 bit errors, both pads | 0 | 0 | every corner | 0 | - |
| fall time over mismatch | 3-7 ns | 3.58-4.73 ns | tt | - | - |
| rise time over mismatch | 3-7 ns | 4.51-4.63 ns | tt | - | - |
| fall time over mismatch at ss_cold | 3-7 ns | 4.02-5.84 ns | ss_cold | - | - |
| rise time over mismatch at ff_cold | 3-7 ns | 3.50-3.70 ns | ff_cold | - | - |
| quiet-rail excursion | <= 100 mV | 72.7 mV | ff_cold | 44.0 mV | - |
| bias-line kick | <= 10 mV | 79.7 mV (missed) | ff_cold | 76.6 mV | - |
| bias overshoot before enable | <= 20 % | 502 % (missed) | ff_cold | 218-229 % | - |
| power events: hold margin after each event | >= 0 ns | 108.8 ns (VDDIO ramp) | ss_hot | 111.6 ns | - |
| power events: bias final current | +-2 % | 1.40 % (VDDIO stopped at the trip) | ss_cold | 0.73 % | - |
| power events: RDY high while RDYH low | 0 ns | 0 ns | every corner | 0 ns | - |
| power events: RDY falls after the enable, ramp stopped 10 mV above the trip | 0 | 0 | every corner | 0 | - |
| supply_ok: rising / falling trip | <= 2.9 V / >= 2.0 V | 2.84 V / 2.04 V | ss_cold / ss_hot | 2.45 / 2.17 V | - |
| supply_ok: hysteresis, deglitch | >= 200 mV, 30-50 ns | 244 mV, 35.4-46.8 ns | ff_cold; ff_cold-ss_cold | 286 mV, 38.9 ns | - |
| supply_ok: first high on a ramp from 0 V | >= 2.0 V | 2.48 V | ss_hot | 2.53 V | - |
| supply_ok: current in power-down / enabled | <= 10 nA / <= 5 uA | 0.15 nA / 8.18 uA (missed) | ss_hot / ff_cold | 0.09 nA / 4.78 uA | - |
| ls_3v3_1v8: RDY falling at VCCD 0.9 V | <= 15 ns | 3.36 ns | ss_hot | 2.69 ns | - |
| ls_3v3_1v8: RDY under VCCD/2 with A low (ramps; core returns in 20 ns-10 us) | >= 0 V | 0.248 V; 0.239 V | tt; ss_cold | 0.248; 0.248 V | - |
| model bounce error against the two-pad run | <= 15 % | 9.2 % (model low) | ss_cold | 7.6 % | - |
| data-dependent jitter, PRBS7 (model, stretch) | <= 1 ns | 1.82 ns (missed) | ss_cold | - | - |
| sequencer bench and reset test | 0 failures, 0 unknown outputs | 0, 0 | logic (Icarus) | - | - |
| sequencer flow: violations, setup, hold slack | 0, >= 0, >= 0 | 0, 1.61 ns, 0.19 ns | ss -40 C 1.60 V; ff -40 C 1.95 V | - | - |

The slice's own layout check (`signoff/pdslice.toml`) passes in the same run: zero DRC errors in
KLayout's and Magic's decks, LVS match, and the slice bench's fall over the four corners. The
open items, with their best figures and attempts, are listed in `signoff/pending`; the
crossings of the specification's ranges are in `doc/crossings.md`, and the datasheet generated
from this run is `doc/datasheet.md`.

The plot below comes from `make demo` on commit f58c2c0 (prbs at tt, pull-down slice extracted).

![PRBS7 at tt](doc/prbs_tt.png)

### Bounce and jitter model

The two model rows above come from the CI run. The table below comes from
`signoff sim signoff/leoquietpad.toml model --corner X --samples 0` at each of the four
corners, run once each on the branch that added the model (pull-down slice extracted); its
worst errors match the CI run's within 0.1 %.
The model (`leoquietpad/model.py`) takes each stack of one pad from two single-pad runs. Each run
has the real bias, 10 nH to its 50 pF load, and its own ground and supply bonds of 10 nH or
0.1 nH. From these runs the model takes the peak current, the peak dI/dt with and without
the bond, the landing and the delay to mid-swing. It then integrates both pads on the shared
bonds. Each stack is a raised-cosine, gate-ramped current degenerated by its shared bond until
its pad reaches the line V = r_on I, and a resistor after that. The degeneration, r_on and the
delay are fitted so that the model repeats the single pad. The bench then runs both pads as
transistors, falling together twice, and compares the two bounce peaks of each sign with the
model's.

| corner | bounce, transistors (+/-) | bounce, model (+/-) | worst error | DDJ (model) | rise minus fall delay |
|---|---|---|---|---|---|
| tt | 215 / 223 mV | 203 / 206 mV | -7.6 % | 0.75 ns | -0.36 ns |
| ss_hot | 167 / 164 mV | 154 / 151 mV | -8.0 % | 0.68 ns | +0.17 ns |
| ss_cold | 152 / 190 mV | 138 / 175 mV | -9.2 % | 1.82 ns | -1.30 ns |
| ff_cold | 258 / 288 mV | 243 / 264 mV | -8.0 % | 1.28 ns | -0.90 ns |

The model reads low at every corner on both signs. On the current's rise most of the error is
the degeneration itself. The single pad's pull-down loses 3-4 % of its peak dI/dt to its own
10 nH ground bond (bare against bonded runs). The model doubles that degeneration on the shared
bond, so each pad of the pair ends 6-8 % below the single pad. In the two-pad transistor run
each pad's peak dI/dt stays within 1.5 % of the single pad's. Both pads also kick the shared VBP line (VDDIO_Q - VBP rises by 86 mV with both
pads against 56 mV with one, at tt), which raises the starved gate drive and the pair's peak
current by 2 %. The model has no such coupling.
The data-dependent jitter is the peak-to-peak delay of every edge of both pads over four
PRBS7 periods, DQ1 three bits behind DQ0. Most of it is the difference between the rise and
fall delays. As a cross-check, the transistor `prbs` bench at tt (one period, `signoff sim` on
the same branch), measured the same way, gives 0.84 ns with a rise-minus-fall difference of
-0.63 ns. The model gives 0.75 ns and -0.36 ns. The jitter row holds only at ss_hot and
ss_cold, and it is a stretch goal that gates nothing.

![Bounce, transistors and model, ff_cold](doc/bounce_model_ff_cold.png)

The plot comes from `make model-plot` (the model bench at ff_cold, pull-down slice extracted).
The model's ramp peaks about 0.7 ns after the transistors' ramp, because its delay is fitted to
the load's mid-swing. After the landing the transistors ring back by about 150 mV and the model
by about 40 mV, because one fitted resistance stands for a gate that is still rising at the
landing and fully on after it.

## Tools and commands

The project needs `signoff`, the sign-off command of this workplace, which judges every row of
`signoff/pdslice.toml` and `signoff/leoquietpad.toml` against the locked limits. Only a run whose
last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is
listed in `signoff/pending`. It also needs ngspice 45 with XSPICE and its Icarus co-simulation
library, Icarus Verilog, Magic with the SKY130 PDK under `PDK_ROOT`, the OpenROAD flow scripts
under `FLOW_HOME` (with Yosys, OpenROAD and KLayout), Python 3 with NumPy, and GNU make. The Makefile installs pytest and Matplotlib from PyPI.

| command | what it does |
|---|---|
| `make layout` | draws `pdslice` with Magic into `build/layout/pdslice.gds` |
| `make demo` | builds wake_seq and the layout, runs the PRBS7 bench at tt and writes `doc/prbs_tt.png` (both loads and VSSIO) |
| `make check` | installs the Python packages, builds wake_seq and the layout, runs the tests, runs `signoff run` on `signoff/pdslice.toml` and `signoff/leoquietpad.toml`, then prints the spec table, `signoff/pending` and its wall time; this is the test command of CI |
| `make seq_sim` | the sequencer's self-checking Icarus bench with its reset test (`tb/`), as the `seq_sim` bench runs it |
| `make seq_flow` | wake_seq through the stock OpenROAD flow (sky130hd) into `build/seq_flow`, KLayout's and Magic's DRC, timing in the kit's slow and fast views at -40 and 100 C with 5 % derate, as the `seq_flow` bench runs it (about 80 s) |
| `make model-plot` | runs the model bench at ff_cold and writes `doc/bounce_model_ff_cold.png` (shared-ground bounce, transistors and model) |
| `make crossings` | outside CI: each block's shortest bench once at each crossing of the specification's ranges (`benches/crossings.toml`); the figures are recorded in `doc/crossings.md` |

While designing, one bench runs at one corner with
`signoff sim signoff/leoquietpad.toml BENCH --corner tt --samples 0` (benches: switching, prbs,
wake, supply, bias_start, model, the power events pe_vddio_up, pe_vccd_up, pe_vddio_dip,
pe_vccd_dip09, pe_vccd_dip0, pe_trip_stop, and the block benches supply_ok_tb and
ls_3v3_1v8_tb; `--schematic` simulates the slice's schematic instead of its
extraction). The block benches in `benches/blocks/` run the same way with
`benches/blocks/blocks.toml`.

## Repository

| folder | contents |
|---|---|
| `spice/` | one block a file, hand-written subcircuits |
| `layout/` | the Magic script that draws `pdslice`, and the script of its picture |
| `rtl/` | wake_seq |
| `tb/` | wake_seq's self-checking bench and its run script |
| `flow/` | wake_seq's OpenROAD configuration, SDC, timing and DRC scripts, and the reader of their reports |
| `benches/` | whole-macro decks, the package include, the started reference bias, the slice bench, the PRBS7 stimulus (generated by `python3 -m leoquietpad.prbs`); the power-event decks (`pe_*.sp`), their shared include `power_events.spice` and the bench-only sequencer wrapper `wake_seq_worst.sv`; block benches in `benches/blocks/`; the model bench's single-pad and two-pad decks in `benches/model/`; the crossings configuration |
| `leoquietpad/` | measurement module, post scripts of the benches, PRBS7 generator, plots, the bounce and jitter model (`model.py`) and its command bench (`model_bench.py`) |
| `tests/` | tests of the measurement code, the model, and the sequencer's bench and flow scripts; `tests/cases/` their own inputs; `tests/faults/` the planted faults |
| `signoff/` | the configurations, the locked limits (copies) and `pending` |
| `doc/` | design review, design notes, crossings, plots |
