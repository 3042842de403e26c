Design failures
===============

Each failure met while the first transistor-level cut was built is kept here
with its cause and the fix that was taken. Apart from the coupling estimate
below, the figures in these notes come from runs of the project's benches and table scripts, at typical unless
a note names a corner, on the circuit as it stood before each fix. Those
intermediate states were not committed, so the runs can't be repeated from
this repository. The figures of the circuit as committed are in the
README's results, which name their runs.

Coupling corner too high
------------------------

With the planned 2 pF coupling capacitor the cell's base network fell short
of the planned 10 ns time constant, because the input resistance of the
common-emitter pair shunts the 5 kohm base resistor: 8.1 ns by the estimate
made then, whose run was not recorded. The capacitor was raised to 2.47 pF,
which gives a time constant near 10 ns at typical by the same estimate.

Effective transconductance off target
-------------------------------------

The first emitter resistor was sized by hand and gave 36.4 mS per cell in
the cell tap run (``tables/cell_taps.sp``) against the 38 mS needed for the
high-range gain. The resistor was resized from the npn13G2 tables and the
cell tap run to 21.3 ohm of rsil per device.

Replica resistor did not track the cell
---------------------------------------

The replica's emitter resistor was first one rsil scaled by length. Contact
resistance does not scale with length, so the replica current was off from
the cells. The replica now uses eight series copies of the cell's own rsil
resistor, and ``bias_dc.sp`` prints the replica tracking.

Stale replica after a cell change
---------------------------------

After the cell's emitter resistor was changed, the replica still held the old
value and the cell currents moved by several percent. The replica was updated,
and the bias testbench prints ``replica_tracking`` so that a later mismatch is
seen at once.

Operating point with zero currents
----------------------------------

The supply testbench returned NaN when it started from an operating point
with zero current, where the self-heating network of the npn13G2 model
stalls. The supply and the RANGE drive are now ramped from zero over
100 ns, and the supply current is averaged after the circuit has settled.

Low-range gain short
--------------------

A low-range current ratio of 0.25 gave 3.67 dB at typical in the sparams
bench. The ratio was set to 0.2625 from a run of the whole amplifier, which
gives 4.0 dB (``make typ``).

Cascode VCE above 1.45 V
------------------------

With vcas from the VBE stack alone, the headroom bench showed 1.51 V of VCE
on the cascode device at the fast corner in the low range, 1.48 V at hot low
and 1.46 V at fast high.
The stack alone does not follow the supply. A resistor from vcc into the
stack now lifts vcas with the supply, and a second leg switched on in the low
range lifts vcas further where the collector current is smallest.

Waveform reader rejected repeated time points
---------------------------------------------

ngspice writes a repeated time value at some breakpoints, which the strict
reader took for a garbled file. Rows of equal time are now merged into the
last of them, and a file whose time goes backwards still fails.

Compression levels did not bracket the fast corner
--------------------------------------------------

With levels 3 dB apart up to -6 dBm the gain never fell by 1 dB at the fast
corner, so the row had no figure, and interpolation over 3 dB steps was
coarse. The levels are now -25 dBm for the small-signal gain and then -13 to
-1 dBm in 2 dB steps.

Headroom deck parse error
-------------------------

A loop over the four cells in the control block built node names such as
``$k.m``, which ngspice did not expand inside ``v()``. The measurements are
written out for each cell.

rppd noise check with one row
-----------------------------

The first check that rppd makes thermal noise read a single frequency, which
the reader rejects as too short to be a sweep. The deck now sweeps several
points.

Supply loop resonance with the supply-grid model
------------------------------------------------

The first cut decoupled vcc to vss inside the core with one 2.56 pF
cap_cmim. Once every deck fed the amplifier through the supply-grid model
(100 pH in vcc and in vss), the collector line's signal current, which
returns through the back termination and the load into vcc, rang in the
0.2 nH loop. In ``signoff sim signoff/gielink.toml sparams --corner typical
--samples 0`` the high range showed S22 of -1.56 dB and a -3 dB bandwidth of
6.4 GHz (the low range -1.74 dB and 6.4 GHz). The core now carries four
damped units, each a 6.5 pF cap_cmim in series with a 12 ohm rsil, placed
beside the cells. Together they give 26 pF with 3 ohm of damping, against
the loop's characteristic impedance of 2.8 ohm. The same run then gave S22
of -20.2 dB and 31.5 GHz in the high range.

Low-range gain spread over the crossings
----------------------------------------

With the damped decoupling in place and the first cut's cell (two Nx = 8
common-emitter devices on rsil degeneration, a replica of four Nx = 1
devices), the low range ran from 2.73 dB (HBT wcs with res and cap bcs,
85 C, 2.375 V) to 5.23 dB (HBT bcs with res and cap wcs, -20 C, 2.625 V),
and 30 mismatch samples at typical gave a sigma of 0.33 dB. 2.5 sigma below
the low crossing is 1.9 dB, under the 2 dB limit. Runs of one factor at a
time showed that temperature alone moved the low range by -0.37 dB at
85 C and +0.32 dB at -20 C (high range -0.70 and +0.63 dB), although the
cell current followed the PTAT reference to within 1%. The cause is the
3100 ppm/K temperature coefficient of rsil in the degeneration. Turning off
the mismatch of the replica or of the cells one at a time showed that each
contributed about 0.25 dB of the sigma.

The degeneration is now rppd (170 ppm/K), the material of the terminations,
each cell has four Nx = 4 common-emitter devices, and the replica has eight
Nx = 1 devices at the cells' current density, each degenerated by four
series copies of the cell's resistor. The temperature slope fell to
-0.08 and +0.08 dB in the low range, and the mismatch sigma at typical to
0.23 dB. The low-range ratio was raised from 0.2625 to 0.2665 to centre the
range between its crossings. The figures after the change are in the
crossings record.

Operating point lost under mismatch at hot
------------------------------------------

In the 30-sample mismatch run at HBT wcs with res and cap bcs and 85 C, one
sample in each range stopped with a singular matrix at the first operating
point, and gmin stepping then failed because the self-heating network of
the npn13G2 model received NaN. Every amplifier deck now sets a nodeset on
vb and vcas, after which all 30 samples in both ranges converged.

Base taps heavy after extraction
--------------------------------

The line capacitors were sized with 10 fF of estimated wiring a tap. The
first extraction of the drawn core gave 231 fF on every base tap and 197 fF
on every collector tap at typical (``signoff run signoff/gl_core.toml``,
row tap_capacitance), against 200 fF. The base taps carry the substrate
capacitance of the coupling capacitor's bottom plate and the wiring of the
cell's internal base node, about 40 fF in all. The base line capacitors were
cut from 90 to 59 fF and the collector line capacitors raised from 184 to
187 fF, after which the extracted taps read 199 to 201 fF at typical.

Eye run stalled on the extracted core
-------------------------------------

On the extracted core the eye testbench stopped at the cold corner with a
timestep too small near 17 ns on a common-emitter npn13G2. The transient now
uses gear integration, and the run completes at every corner.

Cell currents lost their probes
-------------------------------

The supply testbench read each cell's current from the cascode device by
name, and the headroom testbench read the common-emitter emitter nets. The
extracted core renames its devices and gives the emitter nets no schematic
names. The supply testbench now takes each cell's current as the difference
of the collector-line coil currents on either side of its tap, and the
headroom testbench takes the common-emitter VCE to vss, which includes the
23 mV emitter drop and so reads slightly high.

Model without the supply loop
-----------------------------

The first cut of the Python model returned the back termination and the
output load to an ideal vcc. Against the transistors at typical its S21 was
0.59 dB high at 8.5 GHz in the high range and 0.63 dB high at 9.0 GHz in the
low range, outside the 0.5 dB of row model_agreement. The testbenches feed
the chip through the supply-grid model, so the collector line's current
returns through the core's decoupling in parallel with the 200 pH loop of the
grid, and that sets the mid-band dip of S21. The model now carries vcc as a
node, with the decoupling fitted to the core's vcc admittance and the grid's
inductance read from the same include as the testbenches. The worst
difference fell to 0.043 and 0.066 dB at typical.

RANGE switching dip
-------------------

When RANGE rose, the cell current first fell from 2.37 to 1.20 mA at typical
before it climbed to the high range, and settled within 1% only after
222 ns. With the bias nodes saved in the range_switch testbench on the
schematic core, the reference gate pg rose from 1.428 to 1.618 V within
10 ns of the edge: the pass gate joined the high leg's gate, held at vcc in
the low range, to pg, and its charge turned the low leg nearly off. The
switched vcas lift added to it, since vcas fell by 0.11 V as it let go. The
high leg now has a diode of its own, whose sink is steered between that
diode and vcc, so pg never moves. A first cut that kept the switched vcas
lift still dipped by 1.8% of the low-range current, because vcas fell 60 mV
before the high leg had turned on and the common-emitter devices' Early
effect followed it. The lift was replaced by the vcas share from the back
termination (xrshare), which follows the line's DC level by itself. What
remains is a reversal of about 0.5% of the step, from the gate-drain
capacitance of the large high-range leg as its gate falls.

vcas low in the high range
--------------------------

With the vcas share fed from the back-termination node instead of vcc, the
resistor brings 68 uA less into the stack in the high range at typical, and
vcas fell by 74 mV. The stack leg was raised from 1.0 to 1.68 times iref,
which puts the high-range vcas back within a few mV. The least collector-base
voltage of the headroom bench moved from 0.095 to 0.084 V at cold in the high
range on the schematic, still above 0 V.

Rail model near oscillation
---------------------------

The first rail model took a provisional geometry of the redrawn return (a
120 um Metal5 plane, the cells between 107 and 272 um, and the pins at the
left edge) and shared the whole plane's inductance among its pieces, which
charged each 55 um piece with 29 pH. At twice that estimate the high range
oscillated at typical (K -0.94 near 34 GHz, and a 50 mV kick grew to
540 mV at the output). The vcc rail alone did not lower K, as in the review
of the drawn amplifier. The model now carries the partial-inductance matrix
of the pieces, each piece's own inductance with the mutual inductance of
every pair in line, which is the usual form of partial inductance and gives
10.6 pH of self-inductance for the same 55 um piece. Even so, K was only
1.0007 at the fast corner in the high range at twice the estimate. Taking
each cell's own returns (emitters and cascode-base decoupling) to an ideal
vss raised it to 2.4, and a resistor in series with the cascode-base
decoupling lowered it (0.85 with 10 ohm, -0.37 with 120 ohm). The collector
line's capacitors, which returned to the vss plane while the line's
terminations and load return to vcc, were moved to vcc. That raised K to
2.7 at fast with the provisional geometry and left every locked row met on
the schematic, where it also raised the slow bandwidth (24.0 to 24.7 GHz in
the low range, 26.3 to 29.0 GHz in the high range). On the drawn plane,
179.7 um wide, the rail bench gives the figures of the README.

Power-down operating point at slow
----------------------------------

The operating point of the power-down testbench failed at the slow corner in
the high range on the extracted core (singular matrix, then gmin and source
stepping failed), because every cell, the replica and the vcas stack are off
and several nets hang between off devices. The testbench now gives a start
guess for the powered-down bias, vb at 0 V and vcas at vdd, and every corner
runs.

Low-range bandwidth at slow
---------------------------

The low range's bandwidth at slow was 15.7 GHz on the extracted core, where
S21 fell by 3 dB between 2 and 8 GHz and stayed near -3 dB up to 18 GHz, so
30 mismatch samples gave 7.4 to 16.4 GHz. The Python model, run with every
element ideal but one, charged the fall from 1 to 8 GHz to the terminations
against the loaded line (1.34 dB: at slow the rppd terminations are 55.0 ohm
and the line 47.8 ohm), the supply loop (0.64 dB), the coil loss (0.53 dB)
and the cells' base series resistance (0.17 dB). Removing extracted
capacitors from a copy of the netlist put another 0.66 dB on the wiring,
most of it the 17 fF on each cell's cascode emitter node. Two attempts were
recorded:

1. The collector-line capacitors were returned to vcc (see Rail model near
   oscillation), which takes the supply loop out of the collector line's
   shunt path. With the redrawn core this gave 23.3 GHz at slow in the low
   range and 28.9 GHz in the high range on the extracted core, with the
   high range's gain at 1 GHz at 11.22 dB at typical. This was kept.
2. On the earlier core, 45 ohm terminations (l = 3.20 um) with the low-range
   current ratio raised from 0.2665 to 0.298 gave 24.0 GHz at slow, but cost
   0.8 dB of high-range gain (10.35 dB at hot, and an estimated 9.6 dB at the
   worst crossing against the 9 dB limit). It was not taken.

Layout of the vss plane
-----------------------

The solid Metal5 plane broke the slit rule of the kit's deck (Slt.c) in two
cells, because holes on a fixed grid that landed on the degeneration
stitches were dropped. Each blocked hole may now move by up to 4 um. A
12 um hole grid spread the base taps by 0.34 fF, since it does not repeat at
the 55 um pitch, so the grid is 11 um. The deck also flagged a 0.38 um
TopMetal1 tab where the collector riser met the line-capacitor plate
(TM1.a), an off-grid base line capacitor, and a collector capacitor's vcc tie
1.555 um from its plate (TM1.b). Each was mended where it was drawn.

Eye run stopped at a crossing
-----------------------------

At the crossing of HBT wcs with res and cap bcs, 85 C and 2.375 V, the eye
testbench on the extracted core stopped with 'Timestep too small' at
18.4 ns. The PWL pattern source puts a breakpoint at every corner of the
pattern, and an accepted time point had landed 0.37 fs before the corner at
18400 ps, so ngspice had to take a step far below any that converged. More
Newton iterations, the KLU solver and minbreak did not help, and the
trapezoidal method or a 1 ps step finished only because their points did not
fall that close to a corner. A small change of the terminations made the
same stop appear at typical. The pattern is now a behavioural source holding
pwl() of time, which sets no breakpoints, with the same levels, edges and
rate. The locked corners' openings moved by at most 0.31 points against the
PWL source (run at every locked corner before and after on the earlier
core).

Collector pads short of topvia1
-------------------------------

When every supply path of the layout script was first held to the kit's
current densities, the collector pad of each cell failed. Its 1.8 um square
stack held a single TopVia1, 1.4 mA, for a cell current of 2.66 mA at hot.
The same pass found the common-base emitter's Metal3 drop 1.2 um wide with
six Via2 (2.4 mA), the bias block's vcc trunk 0.8 um wide (1.6 mA against
1.93 mA) with one TopVia1 into the strip above it, and each degeneration
resistor fed at one end of its 0.3 um Metal1 contact strip. The pad is now
2.4 um square with four TopVia1, the drop 2 um wide over twelve Via2, the
trunk 1.2 um with four TopVia1, and a Metal2 strap runs along each
contact. The script now stops when a path falls short.

Collector taps moved by the larger pads
---------------------------------------

The larger collector pads raised the extracted collector taps from 200.3 to
201.2 fF at typical in the high range. The collector-line capacitors were
trimmed from w = l = 9.965 um to 9.955 um, which gives 199.7 to 200.0 fF.
A trim to 9.935 um first gave 199.4 fF, 1.7 fF down for 0.03 um, because the
extracted step follows the PCell's drawn plate rather than the model's area
term.

Rail bench without the tap wiring
---------------------------------

The rail testbench builds its netlist from the schematic, which lacks the
drawn wiring of each tap (54.5 fF on a base tap and 43.8 fF on a collector
tap, the extracted loaded capacitance less the schematic's). In the case at
the drawn pins its low-range bandwidth at slow read 27.0 GHz against
23.3 GHz for the extracted core (``signoff sim`` of the bench at slow on a
working tree that was not committed).
The rail netlist now carries each tap's wiring as an estimated wire load to
the vss node beside it, and the same case reads 24.3 GHz.

Rail bench operating point at slow
----------------------------------

With the wire loads added, the first rail case lost its operating point at
slow in the high range. Gmin and source stepping failed and the transient
operating point ended with a NaN in the HBT self-heating, while the same
circuit without the loads converged, so the start point sat at the edge of
convergence. Both rail testbenches now also give a start guess for the
collector line and for each cascode's emitter node.

Loop of rail inductors between pins
-----------------------------------

In the rail case at the drawn pins, every stretch of rail between two pins
of the same net closes a loop of inductors through the grid outside the
core, whose DC solution is undefined. ngspice reported a singular matrix at
the vcc rail's right-hand piece and the low range's operating point failed
at typical. Each pin now joins the core's port through 1 mohm.

User commands on a fresh clone
------------------------------

``make typ``, ``make model``, ``make corners``, ``make crossings``,
``make model-corners``, ``make switching`` and ``make power-down`` stopped on a
fresh clone because no GDS had been drawn, and only ``make test`` drew it
first. Every target that simulates the core now depends on ``make gds``,
which first installs the Python packages with pip when one is missing.

Limiting stage gain per stage
-----------------------------

The first gain stages, with 4 mA tails, rppd loads and emitter degeneration
sized from the sheet resistance alone, gave a gain of 1.2 to 1.3 a stage at
1 GHz. The rppd contact resistance (35 ohm um over the width, at each end)
had doubled the degeneration. Because the limited swing must stay near
0.24 V a side at typical, the stage's gain can't exceed I R / (2 Vt), about
4.6, less the HBT's own emitter resistance. The stages now run 5 mA on
2 x Nx = 3 a side, with 8.7 ohm of degeneration, and give 2.2 each.

Driver tail in triode
---------------------

An sg13_hv_nmos tail of 240 um for 14 mA needed 1.3 V of gate drive, so at
the 0.4 V left above vss at cold it sat deep in triode. It is now 960 um,
with an overdrive near 0.3 V, mirrored from a 20 um diode.

Offset loop without loop gain
-----------------------------

The first offset loop injected its current into the input pair's loads
from an Nx = 1 bipolar pair behind 500 kohm filters. Its loop gain was 0.4:
the pair's input resistance halved the sensed voltage and 48 ohm of load
gave little voltage for its current. The loop now senses through 1 mohm of
rhigh into an sg13_hv_nmos pair and sinks its correction at the input
pair's bases, through the 20 kohm of the DC reference, which gives a loop
gain of 11 from 6.8 uA.

DC reference corner
-------------------

With 20 kohm into 4 pF the DC reference was meant to sit at 2 MHz, but the
input pair's own input resistance (about 14 kohm) shunts the resistor, so
the corner was 5 to 10 MHz. Both bases are now fed through 20 kohm, the
signal side bypassed and the reference side decoupled by 27.3 pF each.

Low cut-off of the limiting stage
---------------------------------

The low cut-off of the limiting stage alone misses its 2 MHz limit, and the
row stays listed in signoff/pending. Below about 30 MHz the npn13G2 model's
self-heating acts as extra emitter degeneration, and over the three gain
stages and the driver it lowers the gain by 2.7 dB at typical and 3.1 dB at
fast (-20 C) against the 1 GHz value, which leaves almost nothing of the
3 dB for the DC reference and the offset loop. Three attempts were
recorded (``signoff sim signoff/gielink.toml lim_sparams``):

1. Nx = 4 gain stages, the first offset loop and a 5.4 pF reference:
   13 MHz at typical.
2. The offset loop at the bases and a 9.6 pF reference: 3.8 MHz at
   typical.
3. Nx = 6 a side, 8.7 ohm of degeneration, which dilutes the thermal term,
   Nx = 10 in the driver and a 27.3 pF reference: 1.68 MHz at typical,
   1.41 MHz at cold, 2.04 MHz at slow and 3.94 MHz at fast.

A lower shelf needs lower power density or VCE in the gain stages, and the
direct-coupled stages hold VCE at one VBE.

Headroom of tails and bias
--------------------------

The first headroom run at typical found the cascode-base sink at 2.09 V of
VCE, the base-current helper's reference at 1.88 V and the tails at 1.43 V.
The sink is now an sg13_hv_nmos, the reference is diode-connected (the tails
take 4% of its current as base current), and every tail drops 0.4 V rather
than 0.2 V across its rppd. The driver's base-collector junction sat 0.35 V
forward, so the cascode bases moved closer to vcc and the followers run
denser than the cascode. At 2.625 V the followers' tails reached 1.46 V, and
25 ohm above each takes 50 mV off.

Input pair bases at slow
------------------------

At slow the pair's base current and the offset loop's sink dropped 0.5 V
across the 40 kohm of the DC reference, and the input pair's tails were
0.54 V forward-biased. The resistors are now 20 kohm, with the capacitors
raised to keep the corner.

Operating point with mismatch and at slow
-----------------------------------------

The offset run on the whole receive path lost the operating point in 2 of 8
mismatch samples, in an npn13G2 of the extracted amplifier core, so the
offset is now taken from the limiting stage alone. A start guess that also
set the reference bases failed at slow, where they sit 0.3 V lower, and was
dropped from it.

Offset with one device a side
-----------------------------

With one Nx = 6 device a side the input-referred offset reached 0.82 mV over
30 samples. Two instances a side, each drawing its own mismatch, brought it
to 0.44 mV.

Bandwidth at slow
-----------------

The limiting stage alone gave 17.3 GHz and the receive path 11.0 GHz in the
low range at slow. The Miller cancellation went from 31 to 43 fF and the
degeneration capacitor from 387 to 600 fF, for 21.3 and 14.3 GHz.

Jitter at 200 mVpp in the low range
-----------------------------------

At 200 mVpp the amplifier's low range drives its cells far past their bias
current, so its output swings about 480 mVpp, asymmetrically, and rests
110 mV below its quiescent level. The limiting stage slices it at its
average, and the zero crossings spread by 0.23 UI at typical. At that
threshold the amplifier's own output already spreads by 0.34 UI. The row
stays listed in signoff/pending.

Reference base out of headroom in the low range
-----------------------------------------------

The replica's first offset loop corrected at the reference base bn through
1.5 kohm, with an nmos sink and a pmos source of 40 uA each. In the low range
bn sits only 60 mV below vcc, where the pmos source falls into triode, so its
current changed with RANGE. After a RANGE edge to the low range bn settled
23 mV below ref, against a signal of +/-12 mV at the pair, and the output
stayed stuck for the whole run at every corner. No current source can feed a
node that close to vcc, so the loop now corrects the replica itself: its
output is a bidirectional current of +/-40 uA into trim, the replica's base
feed in gl_core, which sits near 0.9 V. bn takes ref through 200 ohm only.

Offset loop transconductor in triode
------------------------------------

The first symmetrical transconductor of the offset loop took its inputs from
a preamplifier with 16 kohm loads, 0.16 V below vcc. Its input pair's
sources then sat above the drains under the pmos diodes, so the loop gain
fell to 3.4 at slow and 4.6 at hot against 14 at typical. Loads of 50 kohm
drop 0.5 V and keep the pair saturated, and the loop gain is now 20 to 74
over the corners.

Limiting stage alone chased its own reference
---------------------------------------------

The testbenches of the limiting stage alone set their input level from the
reference ref. The loop moves ref, so the input followed it and the loop
could never open a difference between the bases: at slow the output offset
reached 52 mV. The input level is now taken from the amplifier's output,
which the loop does not move.

Thermal shelf of the limiting stage
-----------------------------------

Without the 20 kohm reference the low cut-off at the fast corner was 7.6 MHz.
With self-heating switched off per group of devices (run only as a
diagnosis), the gain pairs' self-heating accounted for 1.8 dB of the shelf
below 10 MHz and the driver's for 1.1 dB. The gain stages' degeneration went
from 8.7 to 13 ohm, and the low cut-off is now 0.16 to 0.75 MHz over the
corners. A driver of nx = 14 lowered it further but left the operating
point of 1 to 3 in 30 mismatch samples unsolved, so the driver stays at
nx = 10.

Sensitivity at hot in the low range
-----------------------------------

With 13 ohm in every pair the low range's sensitivity reached 4.29 mVpp at
hot on the schematic core. At 10 GHz the input pair made half of the
limiting stage's noise, most of it from its base resistance. The input pair
now keeps 8.7 ohm and has nx = 5, with 900 fF across its degeneration to
win back its bandwidth.

Start guesses for the receive path
----------------------------------

The start guesses of the limiting stage were absolute voltages at typical.
With the higher loop gain the operating point failed at hot, and in up to 5
of 30 mismatch samples depending on which nodes were guessed. The guesses
are now referred to vdd and leave the loop's own nodes free.

Settled eyes too slow for CI
----------------------------

A 100 ns square wave with 1 ns halves ahead of the PRBS7 and CID windows
settled the amplifier's coupling capacitors before the eye was read, but
each eye run then took 9 to 17 minutes on the extracted core with eight runs
sharing the machine, against 3.5 minutes before. The simulator's cost is in
the edges, not in the flat tops: a square wave of 5 ns halves with 200 ps
edges, steps of at most 15 ps, and a PRBS7 window of two periods rather
than three now read a settled path in 2.7 to 6.3 minutes a run, eight
runs sharing the machine.

Settling wave that tilted the window
------------------------------------

The first cheap settling wave had 5 ns halves and ended on a whole high
half. Each half tilts every coupled level (the amplifier's 6 MHz coupling,
the limiting stage's thermal shelf) by a ramp, so the window opened on the
top of a ramp: a threshold offset that decays over tens of ns. At slow the
jitter at 40 mVpp in the high range read 0.154 UI against 0.085 UI, and the
CID jitter 0.229 against 0.172 UI (``signoff sim`` runs of rx_eye and rx_cid
at every corner, before and after the change). The wave now ends in the
middle of a half, where the ramp crosses its mean, and the first PRBS7
period is left for the rest of the path's memory. Two runs of 2 us of the
old wave outside CI (typical, 200 mVpp, high range; slow, 40 mVpp, high
range, CID) read the same jitter within 0.002 UI as its 160 ns. The
wave's few edges leave the offset loop near its operating point, so this
says nothing of what the loop does under PRBS7.

Steps across an edge after a long run
-------------------------------------

With steps of up to 50 ps, one CID run at fast took a step across the start
of the edge that ends the 72 ones, and the source read 1% short in the
middle of the bit before it; rxeye refused the record. Steps are now at
most 15 ps, the pattern's edge.

Coupling corner of the cells
----------------------------

Long runs of identical digits spread the output's zero crossings through
the amplifier's coupling corner, 16 MHz at typical with the 5 kohm base
feed. The feed is now 20 kohm, two 1 um bars in the old bar's space, and the
bias block's base-current copy has four bars. The cells' smaller input took
1.1 fF off each base tap, so the base-line capacitors grew from 5.375 to
5.5 um square.

Jitter at 200 mVpp with the replica reference
---------------------------------------------

With the replica the limiting stage slices the amplifier's output at its
quiescent level. At 200 mVpp in the low range that level lies near the
clipped side of the asymmetric wave, and the zero crossings spread by
0.224 UI at typical and 0.16 to 0.34 UI over the corners on the extracted
core (0.135 UI at typical on the schematic core). Read from a settled path
it is 0.116 UI at typical and 0.16 to 0.20 UI at slow, fast and cold, most
of it duty-cycle distortion (0.08 to 0.11 UI between the mean rising and
the mean falling crossing). It moves the output's mean under PRBS7 by
about 20 mV, but a run with the offset loop's filter capacitor cut tenfold
and 150 ns of PRBS7 left it in place (0.198 UI at fast, low range); why the
loop does not act on it is not found yet. The row stays listed.

Operating points lost in CI with the replica
--------------------------------------------

CI on commit aad9285 lost two operating points at typical: the power-down
bench in the high range (the replica off and trim open) and mismatch sample
27 of the limiting stage's offset bench. Both diverged through the
self-heating model (a temperature of NaN). The power-down bench now also
guesses ref at vdd and trim at 0 V, and the limiting stage's start guess
guesses ref, trim and the amplifier's output (vdd - 0.22 V, 0.9 V and
vdd - 0.22 V). Rerun with ``signoff sim``: power_down at every locked corner
in both ranges, and lim_offset's 30 samples at typical, all solved.

vcc strips too close for a wide line
------------------------------------

The vcc bus was three TopMetal2 strips of 26.6 um, each under the 30 um
width that needs slits, 3.0 um apart over the core's whole length. The
kit's recommended space beside a TopMetal2 line wider than 5 um over a
parallel run of more than 50 um is 5.0 um (TM2.bR), and the kit's KLayout
deck does not report it for two wide lines side by side, so DRC passed. The
strips now stand 5.0 um apart and are 25.2 um wide. The vcc rail's
whole-rail inductance estimate rose from 261.3 to 265.4 pH (``make gds``).
