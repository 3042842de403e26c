Design review findings
======================

The architecture was reviewed before design work by reading and hand calculation.
The table keeps each finding with its failing case, its severity, the fix taken
into the design, and the test or run that covers it. Where the covering run
belongs to later work, the table names that work and the finding stays open.
Findings 9 to 11 came from the review of the first transistor-level cut,
whose failing cases were simulated on the committed circuit. Finding 12 came
from the RANGE switching testbench of the drawn core, and findings 13, 14 and
17 from the review of the drawn amplifier and of the plan for its
power-down mode, and findings 15, 16, 18 and 19 from the review of the
receive-path plan, whose figures come from ``signoff sim`` runs of the
receive-path benches at every locked corner on commit a02452f. Findings 23 to
27 came from the review of the receive path's first cut, and their figures
after the fix come from ``signoff run`` in ``.ci/run`` on a clean clone of
commit 2d4261c (stopped once the S-parameter and loop benches had run at
every corner) unless a row names another run. Findings 20 to 22 came from the review of the robust core,
read from its layout, abstract and commands on a fresh clone. The figures of
findings 12 to 17 without a commit come from the runs of ``make corners``,
``make switching``, ``make power-down``, ``make rails`` and
``make crossings`` on commit 5e92ba4, those of findings 20 to 22 from the
same targets on commit 6bfed66. Finding 34 came from a reading of the drawn
core against the kit's recommended layout rules.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Gain at 1 GHz was budgeted with 0.9 dB of coil loss. The lines are
       40 ps long, so at 1 GHz the coil loss is 0.02 dB and both ranges would
       land high, the low range above 6 dB at the fast HBT corners.
     - high
     - S21 at 1 GHz is budgeted as 20*log10(n*gm*Z0/2) less 0.2 dB of coupling
       loss. The degeneration is sized from the npn13G2 tables for an
       effective transconductance of 38 mS, and the low-range current ratio
       is set from a transistor run of the whole amplifier.
     - Rows function_typical, gain_high and gain_low in signoff run of
       signoff/gielink.toml; ``make typ`` prints both ranges.
   * - 2
     - Gain spread from the rppd terminations (44.7 to 55.6 ohm) adds to the
       transistor spread at the crossing of passives against transistors.
     - high
     - The emitter is degenerated with rppd, the terminations' own material,
       so the ratio of termination to degeneration holds over the res corner
       (the first cut's rsil moved 14% against the terminations' 10%).
     - Closed by ``make crossings`` (Crossings of the corners): the low range
       stays within 3.08 to 5.05 dB over every crossing on the extracted
       core.
   * - 3
     - High-range gain is least at the cold corner, where the HBT emitter
       resistance grows.
     - medium
     - Tables at -20 C as well as 27 C. The common-emitter stage uses four
       Nx = 4 devices, so the HBT emitter resistance is a small share of 1/gm.
       With rppd degeneration the cold corner gains slightly, and the least
       high-range gain over the locked corners is at hot.
     - Closed by row gain_high at every corner in CI and by ``make corners``
       and ``make crossings``.
   * - 4
     - Mismatch. Every npn13G2 instance draws a 10% area spread, so single
       devices give a gain sigma of 0.3 to 0.6 dB.
     - high
     - The replica is four repeated instances and each common-emitter stage
       two, never m, each with its own emitter resistor.
     - Rows gain_high_mismatch and gain_low_mismatch (30 fixed-seed samples
       each) run in CI.
   * - 5
     - Headroom. With vcas 0.5 V below vcc the common-emitter device keeps
       only 0.07 V of collector-base voltage at cold and 2.375 V.
     - medium
     - vcas comes from a VBE-referenced stack in gl_bias, so the
       common-emitter device keeps its collector-base voltage and the cascode
       device takes the supply spread. A resistor from vcc into the stack
       and a second leg that lifts vcas in the low range hold the cascode
       VCE under 1.45 V at the fast corner.
     - headroom bench with the rows headroom_vcb (at least 0 V) and
       headroom_vce (at most 1.45 V), both ranges, every corner, with -10 dBm
       out at 2 GHz.
   * - 6
     - Self-heating in the bias. The replica runs at a lower VCE than the
       cells, so the cells carry more current than mirrored.
     - medium
     - The replica devices run at the cells' current density with a scaled
       emitter resistor, and the mirror ratio is set from runs with
       self-heating on. There is no follower, so no loop needs stability or
       start-up rows.
     - supply bench prints each cell's collector current (icell1_ma to
       icell4_ma) with the supply current.
   * - 7
     - CI time. A 30-level compression sweep at 2 to 5 ps steps would take 15
       to 38 minutes a corner.
     - medium
     - The compression bench runs eight input levels (-25 dBm, then -13 to
       -1 dBm in 2 dB steps), each for 40 ns from the operating point at a
       10 ps maximum step, and takes the fundamental from the last whole
       periods of the final 10 ns. Since the 20 kohm base feeds that is not
       settled (finding 33).
     - CI wall time printed by .ci/run: 102 s on a clean clone of commit
       7718bbc on 2026-12-22.
   * - 8
     - Coupling corner at the fast corner rises from 20 to 25 MHz, which
       droops a seven-bit run by more than 5%.
     - low
     - The coupling capacitor is 2.47 pF into 5 kohm. It is larger than
       2 pF because the input resistance of the common-emitter pair shunts
       the base resistor, and the corner sits near 16 MHz at typical by
       the estimate in Design failures, section "Coupling corner too high".
     - Closed at the locked corners by row eye_high in CI, on the extracted
       core. The cell tap testbench of ``make crossings`` gives a coupling
       corner of 17.5 MHz at fast, and 24.7 MHz at the crossing of HBT wcs
       with res and cap bcs at 85 C, where the eye opens 96.0% (finding
       14).
   * - 9
     - Supply feed. With vcc and vss each fed through 100 pH, the collector
       line's signal current rings in the supply loop against the core's
       2.4 pF of decoupling. S22 rose to -1.6 dB and the bandwidth fell to
       6.4 GHz at typical in the high range.
     - high
     - Every deck includes the supply-grid model (benches/supply_grid.inc)
       and returns its ports, load, reference and RANGE to the chip's rails.
       The core carries four damped decoupling units of 6.5 pF and 12 ohm
       (26 pF and 3 ohm in all), one in each cell's column since the
       return was redrawn (finding 13).
     - Every locked row, on the extracted core at every corner, in CI. The
       first cut's case is in Design failures, section "Supply loop
       resonance with the supply-grid model".
   * - 10
     - Corner definitions twice. The project's own runner mapped corners
       for ``make typ`` apart from the locked limits.
     - medium
     - ``make typ``, ``make corners`` and ``make crossings`` run the decks
       through ``signoff sim``, so the corners come from the locked limits
       and from tools/crossings.toml. tools/kitspice.py remains only for
       ``make tables`` and the poly resistor noise test.
     - ``make corners`` gives the figures of the signoff run at the locked
       corners.
   * - 11
     - Low-range gain spread. The low range reached 2.73 dB at HBT wcs with
       res and cap bcs, 85 C and 2.375 V, with a mismatch sigma of 0.33 dB,
       so 2.5 sigma fell below 2 dB.
     - medium
     - The rsil degeneration (3100 ppm/K) became rppd (170 ppm/K), which
       removed most of the temperature slope (-0.37 and +0.32 dB at 85 C
       and -20 C became -0.08 and +0.08 dB). Each cell has four Nx = 4
       common-emitter devices and the replica eight Nx = 1 devices, which
       cut the mismatch sigma at typical from 0.33 to 0.23 dB. The spread
       over the crossings fell from 2.50 dB (2.73 to 5.23 dB on the
       schematic) to 1.97 dB (3.08 to 5.05 dB on the extracted core).
     - ``make crossings`` with 30 mismatch samples at the worst crossings
       (Crossings of the corners): 2.5 sigma stays inside 2 to 6 dB with
       0.59 and 0.38 dB to spare; rows gain_low and gain_low_mismatch in CI.
   * - 12
     - RANGE switching. When RANGE rose, the cell current first fell to
       about half of its low-range value before it rose to the high range,
       and settled within 1% after 222 ns at typical and 270 ns at cold.
       The pass gate joined the high leg's gate, held at vcc, to the
       reference gate, which rose from 1.43 to 1.62 V and turned the low leg
       nearly off.
     - low
     - The high leg has a reference diode of its own, whose sink RANGE
       steers between it and vcc, so the reference gate never moves. The
       switched vcas lift gave way to a vcas share from the back
       termination. Closed: the switch settles in 89 to 111 ns to the high
       range and 56 to 77 ns to the low range, and the current moves back
       against the step by at most 0.07% (to high) and 0.29% (to low) of
       the step.
     - range_switch testbench at every locked corner (``make switching``),
       figures reversal_to_high_pct and reversal_to_low_pct, in the
       datasheet, section RANGE switching. CI does not run it.
   * - 13
     - Ground return. With the vss rail split at the cell pitch into 30 pH
       segments, decoupling at the ends of the row and the ports returned to
       opposite ends, K fell below 1 near 36 GHz and a kick still rang 7 ns
       later. Extraction gives capacitance only, so no bench saw it.
     - high
     - A Metal5 vss plane over the core, stitched to every cell, a damped
       decoupling unit in each cell's column, a three-strip TopMetal2 vcc
       bus, and the collector-line capacitors returned to vcc. A rail model
       estimated from the drawn geometry (8.3 pH of plane and 13.1 pH of
       bus a cell pitch, with the mutual inductance of every pair of pieces)
       runs at twice its estimate: least K 6.02, S11 and S22 at most
       -12.6 dB, ringing at most 0.18% of the kick's peak 3 ns after it. At
       four times the estimate K is still 2.38.
     - Rows rails_stability, rails_s11, rails_s22 and rails_ringing in
       ``signoff run``, every locked corner and both ranges; ``make rails``
       for twice and four times the estimate. signoff/pending keeps the
       missing inductance extraction as a 'tool:' item.
   * - 14
     - The eye testbench stopped with 'Timestep too small' at 18.4 ns at the
       crossing of HBT wcs with res and cap bcs, 85 C and 2.375 V. An
       accepted time point had landed 0.37 fs before a corner of the PWL
       pattern source, and no step down to the minimum converged there.
     - medium
     - The pattern is a behavioural pwl() source, which sets no
       breakpoints. Levels, 15 ps edges, rate, step limit and the opening's
       definition are unchanged, and the locked corners moved by at most
       0.31 points. Closed: the eye runs at every crossing, least 88.7% (slow_2v625) and 96.0% at this
       crossing.
     - ``make crossings`` (Crossings of the corners, section Eye at the
       crossings); row eye_high in CI at the locked corners.
   * - 15
     - Low cut-off. The receive path was asked for 500 kHz, while every
       amplifier cell is AC-coupled at 16 to 25 MHz, so the limiting stage
       alone would have needed 32 pF in its DC reference and about 100 pF
       in the offset loop.
     - high
     - The path's low cut-off is the amplifier's own, and the limiting
       stage's corners sit at 2 MHz or less, taken from the stage alone.
       The DC reference's corner is near 0.7 MHz and the offset loop
       crosses unity at 69 kHz (typical). The row is met at typical
       (1.68 MHz), cold and hot, and missed at slow (2.04 MHz) and fast
       (3.94 MHz), where the npn13G2 self-heating shelf below 30 MHz takes
       up to 3.1 dB (design failure notes, low cut-off).
     - Row lim_low_cutoff in ``signoff run`` at every locked corner; open,
       listed in signoff/pending.
   * - 16
     - Bandwidth. Four limiting stages of plain CML pairs reach 17.4 GHz,
       and behind the amplifier's slow corners the path would fall to 11
       to 16 GHz.
     - high
     - The gain stages carry capacitive emitter degeneration (8.7 ohm with
       600 fF) and 43 fF of Miller cancellation from each base to the
       opposite collector. The limiting stage alone gives 27.8 GHz at
       typical and 21.3 GHz at slow, and the receive path 14.3 GHz at slow
       in the low range.
     - Rows lim_bandwidth and rx_bandwidth in ``signoff run``, every
       locked corner and both ranges.
   * - 17
     - Power-down. Pulling vcas to vss would leave the 3.2 kohm from vcc
       into the vcas stack drawing about 0.8 mA, and the reference copy
       another 100 uA, against 10 uA; the mirror gate's 7 pF slews for about
       90 ns on wake-up.
     - high
     - PD lifts both mirror gates to vcc, breaks both reference sinks and
       the vcas diode stack, and grounds vb. The vcas share now comes from
       the back-termination node, which carries no current in power-down.
       Power-down current at most 1.9 nA (hot), S11 and S22 at most -15.3
       and -19.0 dB, wake-up at most 179 ns (cold).
     - Rows power_down_current, power_down_s11, power_down_s22 and wake_up
       in ``signoff run``, every locked corner and both ranges; ``make
       power-down``.
   * - 18
     - The eye at 5 mVpp. 43 dB of gain brings 5 mVpp only to the knee of
       the limited swing, where a tanh model gives 42 to 75%.
     - medium
     - The eye and jitter rows are held at 15, 40 and 200 mVpp, and 5 mVpp
       is a stretch row. The schematic path opens at least 93.2% at 40 and
       200 mVpp over the corners. At 200 mVpp in
       the low range the amplifier's own compression spreads the crossings
       by 0.23 UI at typical, over the 0.15 UI limit.
     - Rows rx_eye, rx_jitter and the stretch row rx_eye_5mv in
       ``signoff run``; rx_jitter at 200 mVpp in the low range is open and
       listed in signoff/pending.
   * - 19
     - Driver VCE. With one follower before the driver, its off device
       would hold two VBE, 1.72 to 1.90 V at cold, through every run of
       equal bits.
     - medium
     - The driver is cascoded by Nx = 10 npn13G2 whose bases sit 0.16 V
       below vcc, and its tail is an sg13_hv_nmos. Every npn13G2 of the
       limiting stage is in the headroom rows: VCE at most 1.44 V (fast)
       and base-collector forward bias at most 0.30 V (hot and slow) with
       40 mVpp in.
     - Rows rx_headroom_vce and rx_headroom_vbc in ``signoff run``, every
       locked corner and both ranges.
   * - 20
     - The control pins can't be reached. iref, range and pd were 0.8 um
       Metal3 stubs inside the bias block, boxed in by Metal3 obstructions
       in the abstract, with Metal4, the Metal5 plane and both top metals
       obstructed above them, so no route or via could reach them without
       a short to the plane.
     - high
     - Each control trunk runs straight down to the lower edge on Metal3
       (x 251.1, 261.6 and 264.6 um, 0.8 um wide), with the plane cut away
       over the run and a label at the boundary, 17 um from the base-line
       termination. The abstract leaves the metals above every pin open
       wherever nothing is drawn there.
     - tests/test_abstract.py on the written abstract, which fails on a pin
       that neither touches the boundary nor has a free column above it,
       and refuses a planted abstract with a buried iref and every
       truncation of a good one. Closed.
   * - 21
     - Supply pins. vss was one 6 by 2 um Metal5 stub and vcc one 6 by
       26.6 um TopMetal2 strip, both at the input end, so 10 to 12.6 mA
       crossed 2 to 6 um of Metal5 against the 2 mA a um of the SG13G2
       process specification. The output load could only return to vcc
       190 um of bus away from the output.
     - medium
     - vss is the plane's left and right edges (125 um of Metal5 each), vcc
       the three TopMetal2 strips, now the core's whole length, at both
       ends and a 28 um tab on the upper edge beside c4. The layout script
       holds every supply pin, rail, strap and via array and the back
       termination's path to its current at hot, which found the
       collector pads with one TopVia1 for 2.66 mA, now four. A rail case
       wires the core at its drawn pins with the load returned at the tab:
       least K 9.37 (fast, high), S11 and S22 at most -19.1 dB, and
       24.3 GHz of low-range bandwidth at slow, at twice the estimate.
     - Rows rails_pins_stability, rails_pins_s11, rails_pins_s22 and
       rails_pins_bandwidth_low in ``signoff run``, every locked corner and
       both ranges; the supply-pin width check of tests/test_abstract.py;
       ``make rails``. Closed.
   * - 22
     - The user's commands failed on a fresh clone. ``make typ`` and
       ``make model RANGE=lo PRBS=15``, typed first, stopped because no GDS
       had been drawn, and so did the other targets that simulate the core.
     - medium
     - Every target that simulates the core depends on ``make gds``, which
       installs the Python packages with pip when one is missing. The
       README opens its use with a quick start of ``make typ`` and
       ``.ci/run``.
     - ``make typ`` and ``make model RANGE=lo PRBS=15`` as the first
       command on a fresh clone with an empty HOME and a Python without
       the packages, on commit ba43755; ``.ci/run`` on a clean clone.
       Closed.
   * - 23
     - A large capacitor plate on the 25-ohm signal node. The 27.3 pF bypass
       of the first cut's DC reference put 145 fF of Metal5 bottom plate
       on the signal base, which no bench saw, and would have taken the
       limiting stage to about 17 GHz and the path to about 12.5 GHz at
       slow once drawn.
     - high
     - The signal base takes the amplifier's output with nothing in series
       and no plate on it. The reference base takes ref, a replica cell in
       gl_core (one cell's current on the same vb and vcas, its input on
       vss, into 100 ohm from vcc), through 200 ohm. Both 20 kohm and both
       27.3 pF are gone. The schematic of gl_limiter carries the bottom
       plate of every MIM.
     - Rows lim_bandwidth and rx_bandwidth with the bottom plates, every
       locked corner: 24.2 and 20.2 GHz at slow. Closed for the schematic;
       the drawn stage is open.
   * - 24
     - Data lost after every RANGE edge and after wake-up, for 0.54 to
       0.68 us at typical.
     - high
     - ref follows the cells, because the replica is a cell on their bias.
       The offset loop corrects the replica through its base feed (pin
       trim, 410 ohm from vb, +/-40 uA), because the reference base sits
       60 mV below vcc in the low range, where a first cut of the loop that
       fed it with a pmos source lost its balance at every RANGE edge
       (Design failures, section Reference base out of headroom in the low
       range).
     - Rows rx_range_recovery and rx_wake_recovery, 15 mVpp of 64-bit runs,
       both ranges, every locked corner. At typical on the extracted core no
       bit was wrong after either RANGE edge, and data followed 162 ns
       (high) and 236 ns (low) after PD fell (``signoff sim`` on the working
       tree of commit a9f10f4); the other corners are read by CI.
   * - 25
     - The eye, jitter and swing rows at 200 mVpp were read 6 to 21 ns
       after the operating point, before the path had settled.
     - medium
     - Nothing slow is left in the reference. The amplifier's coupling
       capacitors follow the mean of a clipped wave with a time constant
       near 46 ns at typical. Both eye benches now send 160 ns of a square
       wave of the pattern's own levels (5 ns halves, 200 ps edges, ending
       in the middle of a half) ahead of the pattern, leave the first
       PRBS7 period unread, and read the second (patterns
       prbs7_settled_20g and cid72_settled_20g of gielink.prbs). Compared
       at typical, 200 mVpp, extracted core: low range 0.224 UI and 96.2%
       from the operating point against 0.116 UI and 97.5% settled; high
       range 0.087 UI and 95.0% against 0.080 UI and 95.6% (the former
       from the old bench, ``signoff sim`` on the tree of commit 859d361 and
       a copy of its deck in the high range, outside CI; the latter from
       ``signoff sim signoff/gielink.toml rx_eye rx_cid`` on the tree of
       this change). Two runs of 2 us of the same wave outside CI read
       the same jitter within 0.002 UI as 160 ns of it. The wave's few
       edges leave the offset loop near its operating point, though: under
       PRBS7 the duty-cycle error at 200 mVpp moves the output's mean by
       about 20 mV. A run outside CI with the loop's filter capacitor cut
       tenfold and 150 ns of PRBS7 (fast, low range) still read 0.198 UI
       and the same -17.7 mV mean, so whether the loop removes this error
       in traffic is not known yet.
     - Every eye bench reads the path with the amplifier's coupling
       settled, within one run, in 2.7 to 6.3 minutes a run (eight sharing
       the machine); the offset loop's answer to PRBS7 traffic is not
       known, and stays open with rx_jitter. rx_jitter at
       200 mVpp still misses at slow, fast and cold (worst 0.201 UI, fast,
       low range), listed in signoff/pending with its analysis; the 15 and
       40 mVpp figures are at most 0.097 UI at every corner.
   * - 26
     - Headroom in overload: the headroom rows read the 40 mVpp eye only,
       and at 200 mVpp VCE reached 1.50 V and VBC 0.36 V.
     - medium
     - Not taken up in this change.
     - Open, with the receive path's crossings and mismatch.
   * - 27
     - Long runs of identical digits spread the zero crossings by 0.10 to
       0.13 UI at 15 mVpp with the 72-bit CID pattern.
     - medium
     - The cells' base feed went from 5 to 20 kohm, which puts the
       coupling corner near 6 MHz. The cells' low-frequency response is
       the same on the extracted and the schematic core within 0.1 dB from
       1 MHz to 1 GHz (a run of 2026-12-23 at typical, 15.7 and 15.8 MHz
       corners before the change), so the drawn core's extra spread is not
       its coupling corner. The limiting stage's thermal shelf is now
       below 1 MHz (13 ohm in the gain stages).
     - Rows rx_cid_eye and rx_cid_jitter at 15 and 40 mVpp, both ranges,
       every locked corner, read by CI from a settled path. The jitter
       misses at slow in the high range (0.154 and 0.172 UI at 15 and
       40 mVpp); everywhere else it is at most 0.139 UI. The PRBS7 block
       after the 72 ones is read with a decaying threshold offset. Open,
       listed in signoff/pending.
   * - 33
     - The compression bench reads each level 30 to 40 ns into its tone,
       one coupling time constant since the 20 kohm feeds, so its figures
       lie high.
     - medium
     - Comment restated; figures withdrawn from the documents.
     - Open: settle each level.
   * - 34
     - The vcc bus's three TopMetal2 strips, 26.6 um wide, ran the core's
       whole 447 um 3.0 um apart, against the kit's recommended space
       beside a TopMetal2 line wider than 5 um over a parallel run of more
       than 50 um, 5.0 um (TM2.bR): two runs, at y 157.05 and 186.63 um.
       The kit's KLayout deck, which signoff's drc runs, finds no TM2.bR
       marker for two wide lines side by side (its check pairs the layer
       with its own wide part), so the core passed signoff.
     - medium
     - The strips stand 5.0 um apart (STRIP_SPACE in the layout script),
       25.2 um wide each, 75.7 um in all. Their ends are the vcc edge pins.
     - A KLayout space check on TopMetal2 with a 50 um projection limit,
       kept to pairs beside a line wider than 5 um, run outside CI on
       build/gds/gl_core.gds: none on the current layout. No check in CI
       reads this rule. `signoff run signoff/gl_core.toml` passed on the
       current layout (DRC, LVS, LEF, extraction, tap capacitance). Closed.
