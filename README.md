# gielink-ladder

gielink-ladder is a 50-ohm distributed amplifier for the receive path of an
optical-link chip in IHP SG13G2. Four cascode npn13G2 cells sit on two lumped
artificial lines. Each line has 0.5 nH coils between taps and 0.25 nH at the
ends, and every tap is loaded to 200 fF, so the line cut-off is 32 GHz. The
line capacitors are the loaded-line value less the cell's own capacitance at
its tap and the wiring. The RANGE pin switches the cell current between two
settings for a high range near 11.3 dB and a low range near 4.0 dB.

```
        0.25n     0.5n      0.5n      0.5n     0.25n
 in ----LLL---+---LLL---+---LLL---+---LLL---+---LLL---- bt --50R-- vss
              b1        b2        b3        b4
           +--+--+   +--+--+   +--+--+   +--+--+
           | x1  |   | x2  |   | x3  |   | x4  |      gl_cascode
           +--+--+   +--+--+   +--+--+   +--+--+
              c1        c2        c3        c4
 vcc --50R-- ct ---LLL---+---LLL---+---LLL---+---LLL---+---LLL---- out
        0.25n     0.5n      0.5n      0.5n     0.25n

 iref, range --> gl_bias --> vb, vcas (to every cell)
```

Each cell is four Nx = 4 npn13G2 common-emitter devices, each on its own
rppd emitter resistor, under an Nx = 2 common-base device. The cell takes its
signal from the base tap through a 2.47 pF cap_cmim into a 5 kohm rppd base
resistor from vb. gl_bias mirrors IREF through sg13_hv devices into a replica
of eight npn13G2 instances, which sets vb, and builds vcas from a VBE stack.
An sg13_hv switch on RANGE adds the second current leg. Four damped units of
6.5 pF and 12 ohm decouple vcc to vss inside the core. The coils are lumped
models with a Q of 15 at 10 GHz and sit outside gl_core.

## Operating conditions

| Condition | Value |
|---|---|
| Supply vcc | 2.375 to 2.625 V |
| Temperature | -20 to 85 C |
| IREF | 100 uA at 27 C, proportional to absolute temperature |
| RANGE | CMOS level, 1 kohm source; high selects the high range |
| Supply-grid model | vcc and vss each fed through 100 pH from the supply, with the input port, the output load, IREF and RANGE returned to the chip's own vcc and vss |
| Input | 50-ohm source, DC level 0 V |
| Output load | 50 ohm returned to vcc |

Every testbench of the amplifier includes the supply-grid model
(benches/supply_grid.inc), and its S-parameters are taken between each port
and the rail that the port returns to.

## Results

The rows hold on the extracted core: gl_core is drawn by layout/gl_core.py,
extracted with its wiring capacitance, and simulated inside the coils in
every testbench. Figures are untrimmed. The typical and worst extracted
figures come from `make corners` on commit 8d853c8 on 2026-12-22
(build/corners/corners.md, copied to doc/corners_table.md), the least and
greatest of the 30 mismatch samples from the same run. The schematic column
is the worst over the same corners from `signoff sim signoff/gielink.toml
sparams eye supply noise compression headroom --schematic` on the same commit
and day. The schematic carries no wiring, so its base taps are about 40 fF
lighter than the drawn ones.

| Row | Limit | Typical, high | Typical, low | Worst extracted (corner) | Worst schematic (corner) |
|---|---|---|---|---|---|
| S21 at 1 GHz, high range | at least 9 dB | 11.40 dB | | 11.18 dB (hot) | 11.27 dB (hot) |
| S21 at 1 GHz, low range | 2 to 6 dB | | 4.16 dB | 3.68 to 4.56 dB (hot, cold) | 3.77 to 4.65 dB (hot, cold) |
| -3 dB bandwidth, high range | at least 14 GHz | 30.7 GHz | | 24.6 GHz (slow) | 26.1 GHz (slow) |
| -3 dB bandwidth, low range | at least 14 GHz | | 30.2 GHz | 15.7 GHz (slow) | 24.0 GHz (slow) |
| S11, 0.1 to 12 GHz | at most -8 dB | -25.0 dB | -24.5 dB | -20.2 dB (slow, low) | -15.0 dB (fast, high) |
| S22, 0.1 to 12 GHz | at most -8 dB | -19.8 dB | -19.8 dB | -16.2 dB (slow, high) | -16.5 dB (slow, high) |
| Rollett K, 0.1 to 60 GHz | above 1 | 9.14 | 33.0 | 7.41 (fast, high) | 13.6 (hot, high) |
| PRBS7 eye opening, high range | at least 55% | 91.5% | | 83.4% (slow) | 91.5% (slow) |
| Supply current (the limit holds for the high range) | at most 14 mA at typical | 10.35 mA | 3.09 mA | typical only | 10.35 mA |
| S21 with mismatch, high range, 30 samples | at least 9 dB | | | 11.26 dB | 11.28 dB |
| S21 with mismatch, low range, 30 samples | 2 to 6 dB | | | 3.84 to 4.64 dB | 3.78 to 4.61 dB |
| Noise figure at 5 GHz, high range (stretch) | at most 6 dB | 3.93 dB | | 4.60 dB (slow) | 4.50 dB (slow) |
| Output 1 dB compression at 2 GHz (stretch) | at least -10 dBm | 1.52 dBm | | -0.32 dBm (cold) | -0.26 dBm (cold) |
| Least VCB of any cell npn13G2 | at least 0 V | 0.171 V | 0.244 V | 0.097 V (cold, high) | not run |
| Greatest VCE of any cell npn13G2 | at most 1.45 V | 1.291 V | 1.283 V | 1.392 V (fast, high) | not run |
| Model S21 against transistors, 0.1 to 10 GHz | within 0.5 dB | 0.043 dB | 0.066 dB | 0.094 dB (slow, low) | not run |

Each cell carries 2.21 mA in the high range and 0.593 mA in the low range at
typical. The model row comes from `make model-corners` (the model bench at
every locked corner) on commit 254b526, and `signoff run` in CI on that
commit gave the same worst figure. The model bench always takes the
extracted core, so the row has no schematic column. A rerun of `make
corners` on commit 254b526, from which the datasheet is written, gave the
same table as the run on 8d853c8. The mismatch rows draw 30 fixed-seed samples at typical. The last
two rows are the project's own and are measured with -10 dBm out at 2 GHz in
both ranges. Their testbench probes the drawn core's flat net names, so it
did not run on the schematic.

The low-range bandwidth is least at slow, where the terminations are 10%
high and the line capacitors high, so S21 falls from its 1 GHz value towards
the lower line impedance from a few GHz on. The crossings of the corners,
with their mismatch runs, are in doc/crossings.rst. The worst high-range
crossing gives 10.43 dB, and the low range stays within 3.08 to 5.05 dB.

![S21 of both ranges at typical](doc/plots/s21.png)
![PRBS7 eye at 20 Gb/s, high range, typical](doc/plots/eye.png)

The plots of S21, K and the eye are copied from the output of `make typ` on
commit 8d853c8 on 2026-12-22 (extracted core), which writes them with
`python3 -m gielink.plots`.

## Model

gielink/model.py is the amplifier as equations: an ABCD matrix for each coil
(0.5 nH with the series loss of Q = 15 at 10 GHz) and each tap of the two
lines, the cells as transadmittances with their delay between the lines, the
terminations, the supply loop of the supply-grid model and the ports. Its
noise figure carries the shot noise of the collector and base currents, the
thermal noise of each cell's base loop resistance, the terminations and the
coil losses. The model bench (`python3 -m gielink.modelbench`, bench model of
signoff/gielink.toml) fits the cells, terminations and decoupling to
admittances of the extracted gl_core at the same corner and range, reads the
coils from ip/, simulates the whole amplifier on the same netlist and prints
the worst S21 difference up to 10 GHz.

`make model RANGE=hi PRBS=15` runs the bench at typical (CORNER= picks
another locked corner) and prints the model's figures. At typical, from
`make model` with RANGE=hi and RANGE=lo on commit 254b526 (the model's
PRBS7 eye from `python3 -m gielink.model --prbs 7` on the same run folder,
the transistors' S-parameters from the same runs, their noise figure and eye
from `make corners`):

| Figure | Model, high | Transistors, high | Model, low | Transistors, low |
|---|---|---|---|---|
| S21 at 1 GHz | 11.37 dB | 11.40 dB | 4.15 dB | 4.16 dB |
| -3 dB bandwidth | 31.0 GHz | 30.7 GHz | 30.3 GHz | 30.2 GHz |
| Noise figure at 5 GHz | 3.55 dB | 3.93 dB | 4.67 dB | not run |
| PRBS7 eye opening, 20 Gb/s | 89.3% | 91.5% | not run | not run |
| PRBS15 eye opening, 20 Gb/s | 73.5% | not run | 75.4% | not run |

The model's noise figure is 0.4 dB below the transistors'. The model leaves
out the noise of the bias block, of the 5 kohm base feeds and of the cascode
devices, which the transistors carry. Over PRBS15 the eye closes to
73.5% because runs of up to 15 equal bits droop on the cells' coupling
corner, which the 127-bit pattern of the transistor eye testbench does not
reach.

In the sweep that the same `make model RANGE=hi` run prints, the
gain-bandwidth product of the model grows with the number of identical cells
up to about 180 GHz at nine to ten cells and then falls, because the loss of
the base line grows with every section and its cells' input resistance. Four
cells give 114.8 GHz (the transistors 114.0 GHz). The datasheet holds the
sweep, its plot and the model at every corner.

## Planted faults

Each planted fault is a patch that `signoff run` applies to a copy of the
project, and each must fail its row there. The figures in the table come
from `signoff sim` at typical on a patched copy: the first fault's on commit
522500e, with the schematic core, coil_q_typo's (with the model bench and `python3 -m gielink.model`)
on the tree of commit 254b526. CI checks only that each row fails.

| Fault | Patch | Fails |
|---|---|---|
| output_at_back_termination | the output taken from the back-termination end of the collector line | bandwidth_high (about 5 GHz) |
| coil_q_typo | the coil loss typed for Q = 1.5 rather than 15, which the model reads too, so its bandwidth falls from 31.0 to 5.7 GHz | s22_high (-6.8 dB at typical) |
| damper_via_short (signoff/gl_core.toml) | the via stack of two decoupling dampers stops one via short | LVS of gl_core |

## Datasheet

[doc/datasheet.rst](doc/datasheet.rst) is the reference manual of the IP: pins,
operating conditions, the supply current of each mode, both ranges at every
locked corner with typical, worst and limit, mismatch, crossings, power-down,
the figures for integration (gain flatness, group delay variation and the
largest pad capacitance at each port), RANGE switching time, the model and
the core area. `python3 -m gielink.datasheet` (`make datasheet`) writes it
and its plots from the run folders of `make corners`, `make crossings`,
`make model-corners`, `make switching` and `make power-down`, and stops with
an error when any of them is missing.

## Layout

![gl_core layout](doc/plots/gl_core_layout.png)

gl_core measures 392 um by 228 um, 0.089 mm2 (figure gl_core.area_um2 of
`signoff run signoff/gl_core.toml` on commit a524031 on 2026-12-23, which
passed DRC with no error, LVS with 139 devices and 15 ports matched, the
LEF abstract and extraction with 4257 fF of wiring). The four cells are one
cell placed at a 55 um pitch in tap order. The base-line pins b1 to b4 and
bt sit on the lower edge and the collector-line pins ct and c1 to c4 on the
upper edge, for the coils outside the core. Each cell has its own damped
decoupling unit in its column, between the cell and the collector line,
under a topmetal2 vcc bus of three strips. A metal5 vss plane covers the
core, cut out around the coupling and decoupling plates, with a metal4 band
under the decoupling row, and every cell, damper, termination and the bias
block ties into it at its own pads. The bias block, with the replica in the
cells' orientation, sits at the right. The extracted loaded capacitance of
every tap is 199.1 to 200.9 fF at typical and 182 to 217 fF over the core's
corners. The layout script also writes build/lef/gl_core.lef and the drawn
return for the rail model, build/gds/gl_core_rails.json. The picture is
drawn from build/gds/gl_core.gds by layout/plot_layout.py.

## Commands

| Command | Action |
|---|---|
| `make typ` | Both ranges at typical through `signoff sim`: S-parameters with Touchstone files, the 20 Gb/s PRBS7 eye and PNG plots of S21, S11, S22, K and the eye under build/typ |
| `make corners` | S-parameters, eye, supply, noise, compression and headroom at every locked corner, then 30 mismatch samples of S21 in both ranges at typical, with Touchstone files and the table corners.md (and .csv) under build/corners |
| `make crossings` | The cell tap, bias, S-parameter, headroom and eye testbenches at every corner of tools/crossings.toml, then 30 mismatch samples of S21 at the corner of least high-range S21 and at the one whose low-range S21 lies nearest an end of its window, with the table crossings.md (and .csv) under build/crossings. CI does not run it |
| `make gds` | Draws build/gds/gl_core.gds from the netlists with the kit's PCells and gdstk |
| `make core` | `make gds`, then `signoff run signoff/gl_core.toml`: DRC, LVS, extraction and the tap capacitance row of gl_core |
| `make model RANGE=hi PRBS=15 [CORNER=typical]` | The model bench at one locked corner, then the model's S21 at 1 GHz, -3 dB bandwidth, noise figure at 5 GHz and vertical eye opening of PRBS7, PRBS15 or PRBS31 (one period or 2^20 bits, whichever is shorter) at 20 Gb/s and 40 mVpp in, then the gain-bandwidth sweep over 1 to 12 cells with its plot, under build/model/CORNER |
| `make model-corners` | The model bench at every locked corner, under build/model/corners |
| `make switching` | The RANGE switching testbench at every locked corner, under build/range_switch |
| `make power-down` | The power-down testbench at every locked corner, under build/power_down |
| `make datasheet` | doc/datasheet.rst and its plots from the folders above, the crossings included. CI does not run it |
| `make test` | pytest on the product Python, `make gds`, then `signoff run` on every configuration in signoff/ |
| `make tables` | Regenerates the npn13G2 fT and gm tables and the cell tap capacitances under tables/ |

`.ci/run` installs the Python packages, checks for KLayout's Python module,
runs `make test` and prints its wall time.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 with the kit's OSDI models | every testbench |
| IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2` | device models and corners |
| signoff 1.6c | the project's sign-off; only its last line, SIGNOFF PASS, is signed off |
| Python 3.11 with numpy, scipy, scikit-rf, matplotlib, gdstk and pytest | reduction of testbench output, plots, layout and tests |
| KLayout's Python module with the kit's SG13_dev PCells | device layouts for gl_core |
| GNU make | the commands above |

A run that ends SIGNOFF OPEN or SIGNOFF FAIL is not signed off. The figures
that are not yet met and the parts that are not yet built are listed in
signoff/pending, which CI prints.

## Pins

| Pin | Direction | Function |
|---|---|---|
| in | input | 50-ohm RF input, DC level 0 V from the base-line termination |
| out | output | 50-ohm RF output, an open collector line biased from vcc through the back termination; the load returns to vcc |
| vcc | supply | 2.375 to 2.625 V |
| vss | supply | ground |
| iref | input | reference current, 100 uA at 27 C, proportional to absolute temperature |
| range | input | CMOS level, high selects the high-gain range |

## Open items

signoff/pending lists no open figure and no unbuilt part. The decoupling
units stand at the ends of the cell row rather than beside each cell. RANGE
switching dips the cell current before it settles (finding 12 of
doc/design_review.rst).
