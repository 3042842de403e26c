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

 iref, range, pd --> gl_bias --> vb, vcas (to every cell and the replica)
 vb, vcas, trim --> replica cell --> ref (the output's quiescent level)
```

Each cell is four Nx = 4 npn13G2 common-emitter devices, each on its own
rppd emitter resistor, under an Nx = 2 common-base device. The cell takes its
signal from the base tap through a 2.47 pF cap_cmim into a 20 kohm rppd base
feed from vb, two bars in series, which puts the coupling corner near 6 MHz.
A fifth cell, the replica, sits beside the four on the same vcas with its
input on vss and its base fed from vb through 410 ohm of rppd (pin trim). It drives
100 ohm of rppd from vcc, the collector line's 25 ohm scaled by four, and so
gives ref, the output's quiescent level, for the limiting stage. gl_bias mirrors IREF through sg13_hv devices into a replica
of eight npn13G2 instances, which sets vb, and builds vcas from a VBE stack
that also takes a share of the back-termination node's DC level. The
high-range current leg has a reference diode of its own, and RANGE steers
that diode's sink between it and vcc, so the cell current moves
monotonically when the range changes. PD high turns off every leg that draws
from vcc. The base-line capacitors return to vss and the collector-line
capacitors to vcc, the rail of the collector line's terminations and load.
Each cell has a damped decoupling unit of 6.5 pF and 12 ohm beside it, and
a Metal5 vss plane covers the core. The coils are lumped models with a Q of
15 at 10 GHz and sit outside gl_core.

## Quick start

```
make typ
.ci/run
```

`make typ` draws the core, extracts it and runs both ranges at typical, with
the S-parameters, the 20 Gb/s PRBS7 eye and their plots under build/typ.
When one of the Python packages of requirements.txt is missing it installs
them with pip first. It needs ngspice, signoff, KLayout's Python module and
the PDK under `$PDK_ROOT` (section Tools). `.ci/run` installs what the tests
use and runs `make test`, which draws the core, runs pytest and then
`signoff run` on every configuration in signoff/. Both work as the first
command on a fresh clone with an empty HOME.

## Operating conditions

| Condition | Value |
|---|---|
| Supply vcc | 2.375 to 2.625 V |
| Temperature | -20 to 85 C |
| IREF | 100 uA at 27 C, proportional to absolute temperature |
| RANGE | CMOS level, 1 kohm source; high selects the high range |
| PD | CMOS level, 1 kohm source; high powers the amplifier down, low in normal operation |
| Supply-grid model | vcc and vss each fed through 100 pH from the supply, with the input port, the output load, IREF, RANGE and PD returned to the chip's own vcc and vss |
| Input | 50-ohm source, DC level 0 V |
| Output load | 50 ohm returned to vcc |

Every testbench of the amplifier includes the supply-grid model
(benches/supply_grid.inc), and its S-parameters are taken between each port
and the rail that the port returns to.

## Results

The rows hold on the extracted core: gl_core is drawn by layout/gl_core.py,
extracted with its wiring capacitance, and simulated inside the coils in
every testbench. Figures are untrimmed. The rows from S21 down to the
wake-up come from `make corners`, `make power-down` and
`make model-corners`, run by `make datasheet` on 2026-12-25 on the
circuits, layout and testbenches of the commit that carries this text. The
rail rows come from `make rails` on the same tree and day. CI's `signoff run` prints every row on the current
core.

| Row | Limit | Typical, high | Typical, low | Worst (corner) | From |
|---|---|---|---|---|---|
| S21 at 1 GHz, high range | at least 9 dB | 11.32 dB | | 11.10 dB (hot) | extracted core |
| S21 at 1 GHz, low range | 2 to 6 dB | | 4.11 dB | 3.72 to 4.47 dB (hot, cold) | extracted core |
| -3 dB bandwidth, high range | at least 14 GHz | 30.7 GHz | | 28.9 GHz (slow) | extracted core |
| -3 dB bandwidth, low range | at least 14 GHz | | 30.2 GHz | 23.2 GHz (slow) | extracted core |
| S11, 0.1 to 12 GHz | at most -8 dB | -23.4 dB | -23.0 dB | -19.3 dB (slow, low) | extracted core |
| S22, 0.1 to 12 GHz | at most -8 dB | -23.1 dB | -23.1 dB | -19.07 dB (slow, low) | extracted core |
| Rollett K, 0.1 to 60 GHz | above 1 | 8.10 | 29.1 | 6.84 (fast, high) | extracted core |
| PRBS7 eye opening, high range | at least 55% | 93.6% | | 88.8% (slow) | extracted core |
| Supply current, replica included (the limit holds for the high range) | at most 14 mA at typical | 12.48 mA | 3.62 mA | typical only | extracted core |
| S21 with mismatch, high range, 30 samples | at least 9 dB | | | 11.16 dB | extracted core |
| S21 with mismatch, low range, 30 samples | 2 to 6 dB | | | 3.72 to 4.41 dB | extracted core |
| Noise figure at 5 GHz, high range (stretch) | at most 6 dB | 3.91 dB | | 4.57 dB (slow) | extracted core |
| Output 1 dB compression at 2 GHz (stretch) | at least -10 dBm | holds, no figure (see below) | | above -7.0 dBm at every corner | extracted core |
| Least VCB of any cell npn13G2 | at least 0 V | 0.182 V | 0.239 V | 0.094 V (cold, high) | extracted core |
| Greatest VCE of any cell npn13G2 | at most 1.45 V | 1.276 V | 1.275 V | 1.391 V (fast, low) | extracted core |
| Model S21 against transistors, 0.1 to 10 GHz | within 0.5 dB | 0.037 dB | 0.078 dB | 0.113 dB (slow, low) | model against the extracted core |
| Supply current in power-down, IREF excluded | at most 10 uA | 0.16 nA | 0.16 nA | 2.0 nA (hot) | extracted core |
| S11 in power-down, 0.1 to 12 GHz | at most -8 dB | -20.1 dB | -20.1 dB | -15.2 dB (fast) | extracted core |
| S22 in power-down, 0.1 to 12 GHz | at most -8 dB | -23.0 dB | -23.0 dB | -19.0 dB (slow) | extracted core |
| Wake-up, PD falling to every cell within 1% | at most 500 ns | 266 ns | 363 ns | 432 ns (cold, low) | extracted core |
| Rollett K with the rail model at 2x, 0.1 to 60 GHz | above 1 | 7.14 | 17.5 | 5.81 (fast, high) | schematic with wire loads and the rail model |
| S11 and S22 with the rail model at 2x, 0.1 to 12 GHz | at most -8 dB | -16.1 dB | -19.3 dB | -15.0 dB (S11, fast, high) | schematic with wire loads and the rail model |
| Ringing 3 to 5 ns after a 30 ps kick, rail model at 2x | at most 1% of the peak | 0.08% | 0.05% | 0.14% (slow, high) | schematic with wire loads and the rail model |
| Rollett K, rail model at 2x, supplies and load at the drawn pins | above 1 | | | 9.60 (fast, high) | schematic with wire loads and the rail model |
| S11 and S22, rail model at 2x, drawn pins, 0.1 to 12 GHz | at most -8 dB | | | -18.99 dB (S11, cold, high) | schematic with wire loads and the rail model |
| Low-range bandwidth, rail model at 2x, drawn pins | at least 20 GHz | | | 24.2 GHz (slow) | schematic with wire loads and the rail model |

Each cell, and the replica, carries 2.18 mA in the high range and 0.56 mA in
the low range at typical. The mismatch rows draw 30 fixed-seed samples at typical. The rows
from the least VCB down are the project's own. The headroom rows are
measured with -10 dBm out at 2 GHz in both ranges, and their testbench
probes the drawn core's flat net names. The power-down and wake-up rows hold
in both ranges. The rail rows come from the schematic core with the
estimated wire load of every tap and the estimated rail model of the section
Ground return, not from the extraction.

The compression testbench reads each input level 30 to 40 ns after its
tone starts. The cells' rectified base current then still charges the
coupling capacitors through the 20 kohm base feeds and lowers the gain for
about 100 ns more, so the testbench's compression figures, which CI prints,
lie above the settled compression point and are not given here. The row
holds: in a copy of the testbench's deck from the `make corners` run
folders above, the tone held at -17 dBm of available power for 160 ns
(run outside CI on 2026-12-25, every locked corner), the gain over the last 10 ns lies
0.19 dB (hot) to 0.38 dB (cold) below the testbench's own gain at -25 dBm,
and it moved by at most 0.003 dB between 120 and 160 ns. The gain is then
less than 1 dB down at -17 dBm in, so the output 1 dB compression point
lies above -17 dBm plus the small-signal gain less 1 dB, at least -7.0 dBm
(slow), at every corner.

The low-range bandwidth is least at slow, where the rppd terminations stand
15% above the loaded line impedance, so S21 falls from its 1 GHz value by
about 2 dB between 2 and 8 GHz. Returning the collector-line capacitors to
vcc took the supply loop out of the collector line's shunt path and raised
the figure from 15.7 to 23.3 GHz (Design failures, section Low-range
bandwidth at slow). The crossings of the corners, with their mismatch runs
and the eye at every crossing, are in doc/crossings.rst from a run on
commit 6bfed66, before the replica and the 20 kohm base feeds. The
datasheet's section Crossings of the corners gives the worst crossings of
the current core, from `make crossings` in the same `make datasheet` run.

![S21 of both ranges at typical](doc/plots/s21.png)
![PRBS7 eye at 20 Gb/s, high range, typical](doc/plots/eye.png)

The plots of S21, K and the eye are copied from the output of `make typ` on
2026-12-25 on the same tree as the rows above (extracted core),
which writes them with `python3 -m gielink.plots`.

## Receive path

gielink_rx (ip/gielink_rx.spice) places the limiting stage gl_limiter behind
the amplifier and turns its single-ended 50-ohm output into a differential
CML signal for a deserializer. The limiting stage terminates the collector
line with 50 ohms of rppd to vcc, as the amplifier's load did, and is
DC-coupled to it.

```
 in --[gielink]-- mid ----------+-- 50R -- vcc (the amplifier's load)
          |                     |
          +--- ref --200R-- bn  |      ref: the replica's level, 100R and 2p to vcc
          |                 |   |
          |             +---v---v---+
          |             | input pair|--[gain]--[gain]--[followers]--[driver + cascode]--> outp, outn
          |             +-----------+                                     |     50R to vcc each side
          |                                                               |
          +--- trim <-- gl_ocl: 2 x 1M, 10.8p, preamplifier, ota <--------+
```

| Block | File | Contents |
|---|---|---|
| gielink_rx | ip/gielink_rx.spice | gielink and gl_limiter, joined by mid, ref and trim |
| gl_limiter | ip/gl_limiter.spice | input termination, reference base, input pair and two gain stages (each a gl_cml), emitter followers, the driver with its cascode and 50-ohm back terminations, offset loop, bias, damped decoupling |
| gl_cml | ip/gl_cml.spice | one stage: 2 x Nx npn13G2 a side on 48-ohm rppd loads, capacitive emitter degeneration, 43 fF of Miller cancellation, npn13G2 tails of 2.5 mA a side. The gain stages have Nx = 3 and 13 ohm with 600 fF, the input pair Nx = 5 and 8.7 ohm with 900 fF |
| gl_ocl | ip/gl_ocl.spice | offset loop: rhigh low-pass of outp and outn, an sg13_hv_nmos preamplifier, and a symmetrical transconductor whose +/-40 uA drive trim |
| gl_lbias | ip/gl_lbias.spice | tail bias from IREFL: sg13_hv mirrors into an npn13G2 reference for the npn13G2 tails and an sg13_hv_nmos diode for the driver's 14 mA and the offset loop's tails; power-down |

The input pair takes the signal base straight from the amplifier's output,
with nothing in series and no capacitor plate on it. Its other base takes
ref, the level of the amplifier's replica cell, through 200 ohm with 6 pF to
vcc. The replica draws one cell's current on the cells' own vb and vcas, so
ref follows a RANGE edge and a wake-up as the output does, and the data
flows on. The offset loop corrects the replica's mismatch and the pair's
offset by driving trim, the replica's base feed. A correction at the
reference base itself is not possible, because in the low range that base
sits 60 mV below vcc, where no current source can feed it. Every stage is
vcc-referenced and swings 0.24 V a side, so no base-collector junction is
forward-biased by more than 0.3 V. The driver's tail is an sg13_hv_nmos
because the common emitter sits only 0.4 V above vss at cold and 2.375 V.
gl_limiter is not drawn yet, so its rows run on its schematic with
estimated wire loads (10 to 30 fF on the signal nets) and the Metal5 bottom
plate of every MIM (7.136 aF/um2 and 27.5 aF/um of edge, the typical values
of the kit's Magic extraction rules).

| Pin | Direction | Function |
|---|---|---|
| in | input | 50-ohm RF input of the amplifier |
| outp, outn | output | differential CML, each side back-terminated by 50 ohms to vcc; the deserializer's 50-ohm loads return to vcc |
| vcc, vss | supply | 2.375 to 2.625 V, and ground, for both blocks |
| iref | input | the amplifier's reference, 100 uA at 27 C, PTAT |
| irefl | input | the limiting stage's reference, 100 uA at 27 C, PTAT |
| range | input | CMOS level, high selects the amplifier's high range |
| pd | input | CMOS level, high powers down both blocks |

The locked corners give iref and irefl, and every receive-path testbench
takes both from the corner. The testbenches of the limiting stage alone
take ref and trim from the amplifier in its high range, with its output
loaded as in the receive path, and set the input port's level to that
output's. Every
testbench feeds the input port from 50 ohms, loads outp and outn with
50 ohms each to the chip's vcc, drives range and pd through 1 kohm and
includes the supply-grid model. The offset loop's gain comes from
benches/rx_loop.sp on a copy of gl_limiter that `make gds` writes with the
loop opened for AC (gielink.rxloop).

Results of the receive path on commit a9f10f4 (schematic gl_limiter with
its wire loads and bottom plates, extracted gl_core), with the PRBS7 eye,
jitter and CID rows read from a settled path by the eye benches of commit
3c7af3e (`signoff sim signoff/gielink.toml rx_eye rx_cid --samples 0 -j 8`
on its tree, every locked corner, 2026-12-24). The S-parameter, loop
and limiting-stage rows come from the `signoff run` of `.ci/run` on a clean
clone of commit 2d4261c, whose circuits are those of a9f10f4 (the run was
stopped once these benches had finished at every corner). The other figures
come from `signoff sim signoff/gielink.toml BENCH` runs on the working tree
of a9f10f4 before it was committed; a row whose worst corner was not run
says so. CI's `signoff run` prints every row at every corner.

| Row | Limit | Typical, high | Typical, low | Worst (corner) |
|---|---|---|---|---|
| Gain, input port to outp - outn at 1 GHz | at least 38 dB (high range) | 41.5 dB | 34.4 dB | 40.3 dB (slow, high) |
| -3 dB bandwidth of the path | at least 14 GHz | 30.2 GHz | 29.0 GHz | 20.2 GHz (slow, low) |
| -3 dB bandwidth of the limiting stage alone | at least 20 GHz | 31.2 GHz | | 24.2 GHz (slow) |
| Low cut-off of the limiting stage alone | at most 2 MHz | 0.45 MHz | | 0.75 MHz (fast) |
| Offset loop phase margin | at least 60 degrees | 81.0 degrees (loop gain 47, unity at 0.28 MHz) | | 72.3 degrees (fast) |
| S11 of the path, 0.1 to 12 GHz | at most -8 dB | -23.4 dB | -23.0 dB | -19.3 dB (slow, low) |
| Differential S22, 0.1 to 12 GHz | at most -10 dB | -17.2 dB | -17.2 dB | -16.2 dB (slow) |
| Least Rollett K, 0.1 to 60 GHz | above 1 | 313 | 872 | 242 (hot, high) |
| Sensitivity, 14.1 x input rms noise from .noise (estimate for a bit error ratio of 1e-12) | at most 4 mVpp | 2.43 mVpp | 3.37 mVpp | 3.96 mVpp (hot, low) |
| Eye at outp - outn, PRBS7 20 Gb/s, 40 mVpp in (worst over 15, 40 and 200 mVpp) | at least 70% | 98.9% | 99.4% | 93.8% (fast, high, 200 mVpp) |
| Jitter (zero-crossing spread), 15 mVpp in | at most 0.15 UI | 0.055 UI | 0.055 UI | 0.096 UI (slow, high) |
| Jitter, 40 mVpp in | at most 0.15 UI | 0.027 UI | 0.038 UI | 0.088 UI (slow, low) |
| Jitter, 200 mVpp in | at most 0.15 UI | 0.080 UI | 0.116 UI | 0.201 UI (fast, low; open, also slow and cold) |
| Data after a RANGE edge, 15 mVpp of 64-bit runs | every bit right from 500 ns on | no wrong bit (edge to high) | no wrong bit (edge to low) | 50 ns (slow, edge to high) |
| Long runs, 72-bit CID pattern, jitter at 15 and 40 mVpp | at most 0.15 UI | 0.099 / 0.083 UI | 0.083 / 0.058 UI | 0.172 UI (slow, high, 40 mVpp; open, also 0.154 UI at 15 mVpp) |
| Long runs, 72-bit CID pattern, eye | at least 70% | 99.2% | 96.8% | 92.8% (slow, low, 15 mVpp) |
| Data after PD falls, 15 mVpp of 64-bit runs | every bit right from 500 ns on | 162 ns | 236 ns | 281 ns (cold, low) |
| Input-referred offset of the limiting stage, 30 mismatch samples | at most 1 mV | 0.27 mV at most | | typical only |
| Supply current of the limiting stage | at most 35 mA | 34.0 mA | | typical only |
| Supply current of the path | at most 50 mA (high range) | 46.4 mA | 37.6 mA | typical only |

The RANGE and PD rows at every corner come from `signoff sim
signoff/gielink.toml rx_wake rx_range` on commit e806c74's circuits (-j 8).
The CID jitter misses at slow in the high range and is listed in
signoff/pending. The offset, supply and kick figures come from the
schematic gl_core on the same circuits (the resistor into trim was then as
now).

The offset loop corrects the replica through trim with at most +/-40 uA.
At typical that moves ref from 28 mV below to 36 mV above the amplifier's
output in the high range, and by about +/-20 mV in the low one, against a
replica error of about 15 mV at 2.5 sigma in the high range and 4 mV in the
low one, and the pair's offset of a few mV. Left open, the replica sits
3.5 to 4.7 mV above the output at typical (8 mV above in the high range at
hot, where the correction reaches 15 mV downwards). These figures come
from a testbench of the amplifier alone with a current source on trim, run
outside CI.

The eye benches read a settled path. Ahead of each pattern the source sends
160 ns of a square wave of the pattern's own levels (5 ns halves, 200 ps
edges, ending in the middle of a half, where the coupled levels that each
half tilts cross their mean), so the amplifier's coupling capacitors, which
follow the mean of a clipped wave with a time constant near 46 ns at
typical, have settled when the window opens. The first PRBS7 period is left
unread and the second is read. Runs of 2 us of the wave outside CI read the
same jitter within 0.002 UI. The wave's few edges leave the offset loop near
its operating point, though, and under PRBS7 the duty-cycle error at
200 mVpp moves the output's mean by about 20 mV. A run outside CI with the
loop's filter capacitor cut tenfold and 150 ns of PRBS7 (fast, low range)
read 0.198 UI and the same mean, so the loop did not act on it there
either; why is not found yet. Read from the operating point, as before, the jitter at 200 mVpp at
typical was 0.224 UI (low range) and 0.087 UI (high range).

The long-run rows use the 72-bit consecutive-identical-digit pattern of
SDH/SONET receiver tests (PRBS7, 72 ones, PRBS7, 72 zeros, PRBS7). The
cells' 20 kohm base feeds put the amplifier's coupling corner near 6 MHz,
and the limiting stage's own low cut-off is below 1 MHz. At slow in the
high range the PRBS7 block after the 72 ones is read with a threshold
offset that decays over tens of ns, and the jitter reaches 0.154 and
0.172 UI at 15 and 40 mVpp; its source is not confirmed yet.

The jitter at 200 mVpp misses at slow (both ranges), fast (low range) and
cold (both ranges), 0.164 to 0.201 UI. Most of it is duty-cycle distortion,
0.08 to 0.11 UI between the mean rising and the mean falling crossing, with
the amplifier's output clipped asymmetrically at that level, which the
offset loop has not removed in any run so far (see above). It stays listed
in signoff/pending.

`make rx` runs the S-parameters and the eyes at typical in both ranges and
draws the gain, the match and the eyes under build/rx/typ.

## Ground return

Extraction gives capacitance only, so the inductance of the core's vss plane
and vcc bus is estimated from the drawn geometry, and a testbench of the
project's own (bench rails, benches/rails.sp) carries it. `make gds` writes
the drawn return into build/gds/gl_core_rails.json, and
`python3 -m gielink.rails netlist` turns it into build/rails/gl_core_rails.spice:
gl_core's devices exactly as in ip/gl_core.spice, each with its vss and vcc
moved to the rail node nearest to where it joins the drawn rail, and the
rails cut into pieces between those nodes. Each piece is the partial
self-inductance of a bar of uniform current,

    L(l, w, t) = mu0 / (4 pi w^2 t^2) * int int int int dV dV' / r
               = mu0 / (pi w^2 t^2) * int_0^w int_0^t (w - u)(t - v) F(l, sqrt(u^2 + v^2)) dv du
    F(l, d)    = 2 (l asinh(l / d) - sqrt(l^2 + d^2) + d)

evaluated by quadrature, and every pair of pieces in line is coupled by its
mutual inductance, M = (L(b2 - a1) - L(b1 - a1) - L(b2 - a2) + L(b1 - a2)) / 2
for pieces from a1 to a2 and from b1 to b2. The resistance of the rails and
the mutual inductance between the plane and the bus are left out.

| Rail | Drawn as | One 55 um cell pitch | Whole rail, edge to edge |
|---|---|---|---|
| vss | Metal5 plane with a Metal4 band under the decoupling row, 179.6 um effective width, 0.49 um thick | 8.3 pH | 198.2 pH |
| vcc | three TopMetal2 strips 5.0 um apart, 75.7 um in all, 3.0 um thick | 13.4 pH | 265.4 pH |

The whole-rail figures are the sums of the inductance matrices over the
445.3 um between the edge pins, as `make gds` prints them. The width of the
vss plane is its average over the cell row. Right of the cells the plane
averages about 212 um over the base-line termination's column, 178 um over
the replica's, 210 um over the bias block and 174 um over the 17 um where it
is cut away above the control pins, so the one width holds for the whole
rail within 3%. The schematic lacks the drawn wiring of each tap, so the rail
netlist adds it as an estimated wire load from the tap to the vss node
beside it, 54.5 fF on a base tap and 43.8 fF on a collector tap. These are
the extracted loaded capacitance at typical in the high range less the
schematic's, from `signoff sim signoff/gl_core.toml taps --corner core_typical`
with and without `--schematic` on commit 0c98c7a. Without the loads the
low range's bandwidth at slow read 27.0 GHz in the case at the drawn pins
(`signoff sim signoff/gielink.toml rails_pins --corner slow` on a working
tree before the loads were added, which was not committed), against
23.3 GHz on the extracted core.

The rail testbench has two cases, and each scales every piece by
`.param rail_scale`, which the rows set to 2. The first (bench rails,
benches/rails.sp) feeds both supplies at the left-edge pins, returns the
input port to the vss pin there and the output load to the vcc rail at the
output end. The second (bench rails_pins, benches/rails_pins.sp) wires the
core as its abstract offers it. Every drawn vcc and vss pin joins the chip's
own rail, which the supply-grid model feeds, and the output load returns at
the vcc pin on the upper edge beside c4. Each pin joins the port through
1 mohm, because the rail between two pins closes a loop of inductors whose
DC solution ngspice can't find otherwise.

| Figure, rail model at 2x, every locked corner and both ranges | Limit | Feed at the left edge | Drawn pins |
|---|---|---|---|
| Least Rollett K, 0.1 to 60 GHz | above 1 | 5.81 (fast, high) | 9.60 (fast, high) |
| Worst S11, 0.1 to 12 GHz | at most -8 dB | -15.0 dB (fast, high) | -19.0 dB (cold, high) |
| Worst S22, 0.1 to 12 GHz | at most -8 dB | -18.7 dB (fast, low) | -19.1 dB (slow, low) |
| Low-range bandwidth at slow | at least 20 GHz (drawn pins) | 24.1 GHz | 24.2 GHz |
| Ringing 3 to 5 ns after a 30 ps kick | at most 1% of the peak (feed at the left edge) | 0.14% (slow, high) | 0.13% (slow, high) |

At four times the estimate the least K is 2.51 with the feed at the left
edge and 3.86 at the drawn pins, both at fast in the high range, and S11
reaches -10.9 and -17.3 dB. The figures come from `make rails` on
2026-12-25, on the tree of the section Results. signoff/pending keeps the missing inductance extraction as a
'tool:' item.

## Power-down

PD high lifts both mirror gates of gl_bias to vcc, breaks the two reference
sinks and the vcas diode stack with sg13_hv switches, and grounds vb. The
cells then carry no current, while the rppd terminations keep both ports
matched. The bench's reference current still flows and returns to vss. The
power-down testbench (benches/power_down.sp) reads S11 and S22 with PD held
high, the supply current from a transient, and the time from PD falling
until every cell's current is within 1% of its final value.

| Mode | RANGE | PD | Supply current at typical |
|---|---|---|---|
| High range | high | low | 12.48 mA |
| Low range | low | low | 3.62 mA |
| Power-down | either | high | 0.16 nA |

Over the locked corners the power-down current is at most 2.0 nA (hot),
S11 in power-down at most -15.2 dB (fast), and the wake-up at most 432 ns
(cold, low range; 266 ns in the high range and 363 ns in the low range at
typical). The supply currents come from `make corners` and the rest from
`make power-down`, both in the `make datasheet` run of the section Results.
RANGE switching, read as the time until the collector line's current stays
within 1% of its final value, takes 127 to 188 ns to the high range and 156
to 209 ns to the low range (164 and 188 ns at typical), and the current
never moves back against the step by more than 0.10% of it
(`make switching` in the same run, every locked corner).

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
`python3 -m gielink.model` with each range and with PRBS7 and PRBS15 on the
typical run folder of `make model-corners` (the same post-processing that
`make model` runs), and the transistors' figures from the same run folder
and from `make corners`, all in the `make datasheet` run of the section
Results:

| Figure | Model, high | Transistors, high | Model, low | Transistors, low |
|---|---|---|---|---|
| S21 at 1 GHz | 11.28 dB | 11.32 dB | 4.10 dB | 4.11 dB |
| -3 dB bandwidth | 30.9 GHz | 30.7 GHz | 30.3 GHz | 30.2 GHz |
| Noise figure at 5 GHz | 3.59 dB | 3.91 dB | 4.72 dB | not run |
| PRBS7 eye opening, 20 Gb/s | 93.5% | 93.6% | 93.8% | not run |
| PRBS15 eye opening, 20 Gb/s | 83.0% | not run | 86.1% | not run |

The model's noise figure is 0.3 dB below the transistors'. The model leaves
out the noise of the bias block, of the base feeds and of the cascode
devices, which the transistors carry. The model's PRBS7 eye lies 0.1 points
below the transistors'. Over PRBS15 the eye closes to 83.0% because
runs of up to 15 equal bits droop on the cells' coupling corner, which the
127-bit pattern of the transistor eye testbench does not reach.

In the sweep that the same run prints for the high range, the
gain-bandwidth product of the model grows with the number of identical cells
up to about 200 GHz at nine to eleven cells and then falls, because the loss
of the base line grows with every section and its cells' input resistance.
Four cells give 113.2 GHz (the transistors 113.0 GHz). The datasheet holds
the sweep, its plot and the model at every corner.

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
largest pad capacitance at each port), RANGE switching time, the model, the
core area and the position of every pin of the drawn core.
`python3 -m gielink.datasheet` writes it and its plots from the run folders
of `make corners`, `make crossings`, `make model-corners`, `make switching`
and `make power-down`, and from the abstract, and stops with an error when
any of them is missing or a pin can't be wired. `make datasheet` runs first
each of those targets whose folder holds no table yet. The committed
datasheet and its plots come from the `make datasheet` run of the section
Results (2026-12-25, the circuits, layout and testbenches of the commit
that carries this text). It gives no compression point, for the reason that section
states.

## Layout

![gl_core layout](doc/plots/gl_core_layout.png)

gl_core measures 447.3 um by 228.2 um, 0.102 mm2 (figure gl_core.area_um2
of `signoff run signoff/gl_core.toml` on the working tree of the commit that
carries this text, 2026-12-25, which passed DRC with no error, LVS, the LEF
abstract and extraction). The four cells are one cell placed at a 55 um
pitch in tap order. Each cell has its own damped decoupling unit in its
column, between the cell and the collector line, under a TopMetal2 vcc bus
of three strips that runs the whole length of the core. The strips are
25.2 um wide, under the 30 um above which TopMetal2 needs slits, and 5.0 um
apart, the kit's space beside a TopMetal2 line wider than 5 um over a
parallel run of more than 50 um (rule TM2.bR). The replica cell is the same cell drawing in a
column of its own between the base-line termination and the bias block,
with its 100 ohm load under the top vcc strip, its 2 pF capacitor over the
column, and its 410 ohm base feed from vb (xrtrim) beside it. A Metal5 vss
plane covers the core, cut out around the coupling and decoupling plates
and over the control pins' and trim's runs, with a Metal4 band under the
decoupling row, and every cell, damper, termination and the bias block ties
into it at its own pads. The bias block, with its own replica in the cells'
orientation, sits at the right. Each cell's 20 kohm base feed is two 1 um
rppd bars in the space of the old 2 um bar. The extracted loaded capacitance
of every tap is 199.2 to 201.8 fF at typical and 182.7 to 218.5 fF over the
core's corners (the same run), with base-line capacitors 5.5 um square for
the cells' input. The picture is drawn from build/gds/gl_core.gds by
layout/plot_layout.py.

Every pin reaches the core's boundary, and the abstract leaves the metals
above each pin unobstructed wherever nothing is drawn there, so a via can
also land on it from above. The base-line pins sit on the lower edge and the
collector-line pins on the upper edge, for the coils outside the core.
IREF, RANGE and PD leave the bias block straight down to the lower edge on
Metal3, under the bias block's Metal4 joins, with the plane cut away above
each run. They keep 72 um from the base-line termination and cross no line
tap or cell input. ref rises straight from the replica's collector on
TopMetal1 to the upper edge, 71 um from c4's pin, and trim runs up the
replica's column on Metal3 to the upper edge, 57 um from c4's pin. vcc and vss are long edge pins on both ends of the core.
vcc also has a tab on the upper edge beside c4, where the output load
returns. Positions are from build/lef/gl_core.lef (origin at the lower left
corner, x along the lines).

| Pin | Metal | Edge | Position (um) | Width (um) |
|---|---|---|---|---|
| b1, b2, b3, b4 | TopMetal1 | lower | x 36.6, 91.6, 146.6, 201.6, each to x + 5.0 | 5.04 |
| bt | TopMetal1 | lower | x 231.6 to 233.8 | 2.2 |
| ct | TopMetal1 | upper | x 0.4 to 2.6 | 2.2 |
| c1, c2, c3, c4 | TopMetal1 | upper | x 11.4, 66.4, 121.4, 176.4, each to x + 8.8 | 8.82 |
| ref | TopMetal1 | upper | x 256.65 to 259.05 | 2.4 |
| trim | Metal3 | upper | x 242.7 to 243.5 | 0.8 |
| iref | Metal3 | lower | x 306.1 to 306.9 | 0.8 |
| range | Metal3 | lower | x 316.6 to 317.4 | 0.8 |
| pd | Metal3 | lower | x 319.6 to 320.4 | 0.8 |
| vcc | TopMetal2 | left and right | y 129.0 to 154.2, 159.2 to 184.5 and 189.5 to 214.7 on each | 25.2 each |
| vcc | TopMetal2 | upper | x 194.8 to 222.8 | 28.0 |
| vss | Metal5 | left and right | y 2.0 to 127.0 on each | 125.0 each |

The supply paths are sized by the maximum DC current densities of the SG13G2
process specification (section Process control parameters), 2 mA a um of
width on Metal2 to Metal5, 15 and 16 mA a um on TopMetal1 and TopMetal2,
0.4 mA a via from Via1 to Via4, 1.4 mA a TopVia1 and 10 mA a TopVia2. The
layout script holds every supply pin, rail, strap and via array to its
current at hot in the high range (ff, 2.625 V, 85 C: 15.16 mA from vcc,
2.65 mA a cell and in the replica, 5.60 mA in the back termination and
1.93 mA into the bias block, from `signoff sim signoff/gielink.toml supply
--corner hot --at range_high=1` on the redrawn core of commit 2d4261c) and
stops when one falls short. SUPPLY_MA holds 15.2 mA for vcc and 15.3 mA for
vss. The tightest paths are each cell's collector, 8 Via1 (3.2 mA) for
2.7 mA, and the bias block's 1.2 um Metal3 vcc trunk, 2.4 mA for 2.0 mA.

The layout script also writes build/lef/gl_core.lef and the drawn return
for the rail model, build/gds/gl_core_rails.json. A test of the project's own
(tests/test_abstract.py) reads the written abstract and fails when a pin
neither touches the boundary nor has a column free of obstruction above it,
or when a supply pin rectangle is off the boundary, obstructed, or too
narrow for its current. It also refuses a planted abstract with a buried
pin and every truncation of a good one.

## Commands

| Command | Action |
|---|---|
| `make rx` | The receive path at typical in both ranges through `signoff sim`: its S-parameters with Touchstone files, the PRBS7 eyes at 5, 15, 40 and 200 mVpp, and PNG plots of the gain, the match and the eyes under build/rx/typ |
| `make typ` | Both ranges at typical through `signoff sim`: S-parameters with Touchstone files, the 20 Gb/s PRBS7 eye and PNG plots of S21, S11, S22, K and the eye under build/typ |
| `make corners` | S-parameters, eye, supply, noise, compression and headroom at every locked corner, then 30 mismatch samples of S21 in both ranges at typical, with Touchstone files and the table corners.md (and .csv) under build/corners |
| `make crossings` | The cell tap, bias, S-parameter, headroom and eye testbenches at every corner of tools/crossings.toml, then 30 mismatch samples of S21 at the corner of least high-range S21 and at the one whose low-range S21 lies nearest an end of its window, with the table crossings.md (and .csv) under build/crossings. CI does not run it |
| `make gds` | Draws build/gds/gl_core.gds from the netlists with the kit's PCells and gdstk, holds every supply path to the kit's current density, and writes the abstract build/lef/gl_core.lef and the drawn return build/gds/gl_core_rails.json, from which it writes the rail netlist build/rails/gl_core_rails.spice |
| `make core` | `make gds`, then `signoff run signoff/gl_core.toml`: DRC, LVS, the abstract view, extraction and the tap capacitance row of gl_core |
| `make model RANGE=hi PRBS=15 [CORNER=typical]` | The model bench at one locked corner, then the model's S21 at 1 GHz, -3 dB bandwidth, noise figure at 5 GHz and vertical eye opening of PRBS7, PRBS15 or PRBS31 (one period or 2^20 bits, whichever is shorter) at 20 Gb/s and 40 mVpp in, then the gain-bandwidth sweep over 1 to 12 cells with its plot, under build/model/CORNER |
| `make model-corners` | The model bench at every locked corner, under build/model/corners |
| `make switching` | The RANGE switching testbench at every locked corner, under build/range_switch |
| `make power-down` | The power-down testbench at every locked corner in both ranges, under build/power_down |
| `make rails` | Both cases of the rail testbench (feed at the left edge, and supplies and load at the drawn pins) at every locked corner in both ranges, with the rail model at twice and four times its estimate, under build/rails/runs |
| `make datasheet` | doc/datasheet.rst and its plots from the folders above, the crossings included. CI does not run it |
| `make test` | `make gds`, pytest on the product Python and the written abstract, then `signoff run` on every configuration in signoff/ |
| `make tables` | Regenerates the npn13G2 fT and gm tables and the cell tap capacitances under tables/ |

Every target that simulates the core runs `make gds` first, and `make gds`
installs the Python packages of requirements.txt with pip when one of them
is missing. `.ci/run` installs the Python packages, checks for KLayout's
Python module, runs `make test` and prints its wall time.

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

| Pin | Direction | Function | On the drawn core |
|---|---|---|---|
| in | input | 50-ohm RF input, DC level 0 V from the base-line termination | through the first base-line coil to b1, lower edge |
| out | output | 50-ohm RF output, an open collector line biased from vcc through the back termination; the load returns to vcc | through the last collector-line coil from c4, upper edge |
| vcc | supply | 2.375 to 2.625 V | TopMetal2, left and right edges and a tab on the upper edge beside c4 |
| vss | supply | ground | Metal5, left and right edges |
| iref | input | reference current, 100 uA at 27 C, proportional to absolute temperature | Metal3, lower edge |
| range | input | CMOS level, high selects the high-gain range | Metal3, lower edge |
| pd | input | CMOS level, high powers down; both ports stay terminated in 50 ohms | Metal3, lower edge |
| ref | output | the replica's level, the output's quiescent level for the limiting stage's reference base; 100 ohm to vcc, decoupled to vcc by 2 pF | TopMetal1, upper edge |
| trim | input | the replica's base feed behind 410 ohm of rppd from vb (372 to 447 ohm over the corners), driven by the limiting stage's offset loop with at most +/-40 uA; left open, the replica follows the cells uncorrected | Metal3, upper edge |

The section Layout gives each pin's position and width.

## Open items

signoff/pending lists what is not met or not built. The jitter at 200 mVpp
misses at slow, fast and cold, and the CID jitter at slow in the high
range. gl_limiter is not drawn, so its layout,
abstract and extraction are open, and every receive-path row holds its
schematic. Also not built yet: the integrating offset loop on a replica leg
of its own that holds its state through power-down, the headroom rows at
200 mVpp, rows on the amplifier's flatness, the receive path at the
crossings and under mismatch with its circuit fault, and the receive path's
model and datasheet. The compression testbench reads each level before it has
settled (design review, finding 33), so its compression figures stay
withdrawn until it settles each level; the stretch row holds (section
Results). One 'tool:' item remains: signoff's extraction gives
capacitance only, so the rails' inductance is estimated from the drawn
geometry and the rail testbench stands in for its extraction. The rail model
leaves out the rails' resistance and the mutual inductance between the vss
plane and the vcc bus. Its case at the drawn pins joins the pins of each net
through the chip's rail with no inductance between them, so the grid that an
integrator draws between the two ends of the core is taken as ideal.
