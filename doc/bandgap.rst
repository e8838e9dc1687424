=========================
Band-gap reference block
=========================

The block ``bandgap`` is the β-stabilized band-gap cell of the notes Band Gap
References (the sheet "β-Stabilized Band Gap Reference", equations 34 to 41),
sized by ``cistern/bandgap/sizing.py`` and built from the library's sample
cells. This guide describes the schematic as it is signed off today, its
start-up, the benches that judge it and every figure against its row. It will
become the datasheet once the layout exists. The sizes come from the design
file ``cells/bandgap_design.toml``, and the derivation and the sizing are in
the band-gap derivation guide.

Ports
=====

.. list-table::
   :header-rows: 1
   :widths: 10 60 30

   * - Port
     - Function
     - Range
   * - vdd
     - supply
     - 3.0 to 3.6 V
   * - vss
     - ground and substrate
     -
   * - vref
     - reference output, an unbuffered tap of the divider
     - 1.2146 to 1.2352 V over the corners

VREF may be loaded by MOS gates only: at most 1 nA of DC current, sunk or
sourced, up to 125 °C, and at most 1 pF. The output resistance is that of the
divider tap, 0.72 MΩ at tt and 1.05 MΩ at ss and −40 °C. If you need more, such
as an HBT base, you must add a buffer of your own. The next release's PTAT bias
generator therefore presents only MOS gates to VREF.

Schematic
=========

You generate the schematic with
``.venv/bin/python cells/bandgap_schematic.py cells/bandgap_design.toml cells/bandgap.spice``
(``make build`` does it). The generator reads the design file and the cell
files of the sample cells and imports nothing from the layout code. Its
hierarchy is that of the planned layout. Every instance of a kit device is one
npn unit, one resistor segment or one MOS unit, and no subcircuit of the
project carries ``m``.

.. list-table::
   :header-rows: 1
   :widths: 14 16 36 34

   * - Instance
     - Subcircuit
     - Devices
     - Nets and role
   * - xnpn
     - bandgap_npn
     - npn13G2 Nx = 1, le 0.9 µm, we 0.07 µm: Q1 16, Q5 16, Q2 128, Q4 16,
       Q3 16 and Q2r 8 units on a 14 × 15 grid, 62 ring and 10 inner
       dummies, every dummy on vss
     - Q1 (b0, b0, vss), Q5 (a, a, b0), Q2 (y, b0, e2), Q4 (x, b4, y),
       Q3 (c3, y, vss), Q2r (cr, b0, er)
   * - xcore
     - rppd_strip
     - rppd 1 × 45.875 µm segments: R1 8 + 2.475 µm trim, R2 36, R3 4,
       R4 44 + trim, R3r 3
     - R1 z to a, R2 x to z with the tap t 21 segments above x, R3 e2 to vss,
       R4 x to b4, R3r er to vss
   * - xdivider
     - rhigh_strip
     - rhigh 1 × 10 µm segments, 82 upper and 118 lower
     - z to vref to vss, ratio 0.59
   * - xmirror
     - hvp_mirror
     - sg13_hv_pmos 4/10 µm, 1 input and 14 output units
     - input mi, output into z, k = 14
   * - xcascodes
     - hvn_group
     - sg13_hv_nmos 20/1 µm, 2 fingers: MN1 and MN2
     - MN1 z, t, c3 holds Q3's VCE; MN2 mi, t, cr holds Q2r's
   * - xstartup
     - bandgap_startup
     - sg13_hv_pmos and sg13_hv_nmos, see below
     - vdd, z, mi, vss

The npn units have self-heating turned off (``selft=0``). A unit dissipates
under 0.2 µW, which warms it by about 2 mK, and with the model's thermal node
ngspice's gmin stepping stopped on a NaN in the temperature limiter at ss and
−40 °C. Note that the extracted netlist of the later layout will not carry this
parameter.

Start-up
========

The zero state of the core is stable, and it is not the only trap. With z
forced upwards and no start-up, the loop draws current out of z up to about
1.32 V at −40 °C, 1.07 V at 27 °C and 0.67 V at 125 °C, and only above that
boundary does z run to the live point. The boundary falls with temperature by
about 3.9 mV/°C, so the start-up senses z through two gate-source drops, which
fall with temperature as well.

.. list-table::
   :header-rows: 1
   :widths: 14 22 20 44

   * - Device
     - Kind and size
     - Nets (d, g, s)
     - Role
   * - XMPU_1, XMPU_2
     - sg13_hv_pmos 0.3/10 µm, in series
     - sn, z, vdd
     - pull-up of sn, strong while z is low and weak at the live point
   * - XMSENSE
     - sg13_hv_nmos 1/2 µm
     - sn, z, dn
     - pulls sn down to dn once z is above two gate-source drops
   * - XMLEVEL
     - sg13_hv_nmos 1/2 µm, diode
     - dn, dn, vss
     - lifts the sense threshold by one VGS
   * - XMSWITCH_1, XMSWITCH_2
     - sg13_hv_nmos 0.3/10 µm, in series
     - mi, sn, dn
     - draws current out of the mirror gate while sn is high

While z is low, sn is pulled to the supply and the switch draws current out of
mi, which the mirror returns k times larger into z. The switch's current flows
through XMLEVEL as well, which raises dn and with it the sense threshold, so
the start-up lets go with a little hysteresis. At the live point XMSENSE holds
sn within a few millivolts of dn, so the switch is off, and the pull-up's gate
on z leaves it only 11 to 270 nA.

The start-up is judged by its effect rather than by a threshold. The study
``python -m cistern.bandgap.schematic_study trap`` forces z from 2.2 V down to
0 V and records the net current into z. See the table of runs outside CI for
its figures. The switch was first sized stronger (one 1/2 µm device), which
settled a 10 µs ramp at ss, −40 °C and 3.0 V in 15.2 µs, but with 1 µs ramps
at −40 °C it put the block into a relaxation cycle that never settled. Two
0.3/10 µm devices in series start every corner of the startup bench.

Decoupling
==========

The block carries no cap_cmim capacitor. At 1 kHz the PSRR is 67 to 80 dB with
or without decoupling, so the row gains nothing. A 2 pF capacitor on the mirror
gate line (mi to vdd) lifts the rejection near 1 MHz by about 3 dB, but it
must be slewed with the supply ramp, and it lengthened the start-up at ss,
−40 °C and 3.0 V with a 10 µs ramp from 17.4 to 19.6 µs. A 2 pF capacitor on z
alone lowered the least PSRR over 10 Hz to 10 MHz. VREF carries no capacitor of
its own, because each picofarad there adds about 7 µs to the settling at ss
and −40 °C. The design file records the choice in place of its decoupling
sections.

Benches
=======

``signoff/bandgap.toml`` lists the block with its schematic and no layout yet,
and the benches below. Each deck writes its tables into its run folder, and a
post script (``cistern/bandgap/bench_figures.py``) reads them, fails the run on
a dead or partial operating point and prints the figures. No bench uses
``.nodeset`` or ``.ic``. The decks tighten the tolerances and add 1 TΩ from every
node to ground (``rshunt``), because the inner nodes of the shorted dummies
otherwise left the matrix singular at some corners and samples.

.. list-table::
   :header-rows: 1
   :widths: 12 44 44

   * - Bench
     - Run
     - Figures
   * - dc
     - a temperature sweep from −40 to 125 °C in 5 °C steps plus a point at
       27 °C, at the corner's supply, once for each of four loads on VREF
       (none, a 1 nA sink, a sink of 1 nA × 2^((T − 125 °C)/10 °C), and that
       as a source)
     - vref, vref_cold, vref_hot (of the 1 nA sink), tc_ppm, idd_max_ua and
       vce_max (worst of the four loads), vce_min of every HBT, iq3_min_ua
   * - ac
     - operating point at the condition, 1 V of ripple on the supply at 1 kHz,
       1 pF and a 1 nA sink on VREF
     - psrr_db
   * - startup
     - operating point, then a supply ramp from 0 V lasting tramp and a 100 µs
       run, 1 pF and a 1 nA sink on VREF
     - t_start_us (100 when VREF never stays within 1 mV of the operating
       point to the end), vce_peak
   * - hbtshift
     - a command that solves the operating point at 27 °C with the typ, bcs
       and wcs sections of the HBT library
     - vref_shift_mv

A point is live when VREF lies between 1.10 and 1.35 V. The ac and startup
benches also solve the dc bench's sweep and refuse an operating point more than
5 mV from the sweep's VREF at the same temperature. A dead point makes the dc
and hbtshift runs fail, the ac bench prints psrr_db = 0 and fails, and the
startup bench prints 100 for t_start_us, still gives vce_peak from its
transient, and fails.

The tests ``tests/test_bench_figures.py`` and ``tests/test_hbtshift.py``
compute every figure once more from the tables with loops of their own, check
each against a hand value, and hold cases just past each limit.

Figures against the rows
========================

The figures below come from ``signoff run signoff/bandgap.toml`` at commit
a72da5b, run by ``.ci/run`` on a clean clone (the run's table is
``build/signoff/bandgap/spec/table.md``). Commit 04e73f4 added the dummies of
the strips and MOS rows to their schematics, and so to the block's. The same
run at commit a82c9fb gave the same figures but for the three σ rows, whose 40
samples now draw their mismatch in another order: 4.34, 3.48 and 5.71 mV in
place of 4.41, 3.55 and 5.77 mV.
Every row is met on the schematic. Each row also stays open in
``signoff/pending`` until the layout exists, because a row must hold on the
extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 20 18 34 28

   * - Row
     - Limit
     - Schematic
     - Where
   * - vref
     - 1.15 to 1.30 V
     - 1.2222 V
     - tt, 27 °C
   * - tc (box, worst of four loads)
     - at most 50 ppm/°C
     - 13.46, 40.42 and 23.90 ppm/°C
     - tt, ss_cold and ff_hot
   * - idd
     - at most 40 µA
     - 22.82 µA
     - ff_hot, 3.6 V
   * - psrr at 1 kHz
     - at least 50 dB
     - 67.38 dB least, 80.04 dB greatest
     - ss_cold at 125 °C and 3.0 V
   * - vref_sigma (40 samples)
     - at most 10 mV
     - 4.41 mV
     - tt, 27 °C
   * - vref_sigma_cold (40 samples)
     - at most 10 mV
     - 3.55 mV
     - tt, −40 °C
   * - vref_sigma_hot (40 samples)
     - at most 10 mV
     - 5.77 mV
     - tt, 125 °C
   * - startup
     - at most 20 µs
     - 17.38 µs worst, 4.62 µs least
     - ss_cold at −40 °C, 3.0 V, 10 µs ramp
   * - vce_dc
     - at most 1.5 V
     - 0.966 V
     - ff_hot, 3.6 V
   * - vce_startup
     - at most 1.5 V
     - 1.400 V
     - ff_hot at −40 °C, 3.6 V, 1 µs ramp
   * - q3_current (project, stretch)
     - at least 2.18 µA
     - 2.503 µA
     - ss_cold
   * - q3_vce (project, stretch)
     - at least 0.4 V
     - 0.803 V
     - ss_cold
   * - tc_stretch
     - at most 20 ppm/°C
     - 40.42 ppm/°C, missed
     - ss_cold
   * - hbt_shift (stretch)
     - at most 2 mV
     - 18.63 mV, missed
     - tt (typ 1.2221, bcs 1.2142, wcs 1.2328 V)

The σ figures are of 40 samples, which scatter by about 11 %, and they agree
with the sizing's estimate (3.82, 4.88 and 6.54 mV at −40, 27 and 125 °C)
within that. The startup row is met with 2.6 µs to spare at its worst
condition, less than the 5 µs that the budget keeps. The start-up can begin
only once the supply carries the mirror's VSG and the switch's two gate drops,
near 2.7 V at ss and −40 °C, and VREF then settles with the divider's time
constant of about 1.2 µs with the 1 pF load. The HBT shift is out of reach
without a trim, because VREF follows the VBE of the HBT sections.

The dc bench prints the least VCE of every HBT at every corner:

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Q1
     - Q5
     - Q2
     - Q4
     - Q3
     - Q2r
   * - tt
     - 0.508 V
     - 0.508 V
     - 0.353 V
     - 0.461 V
     - 0.824 V
     - 0.831 V
   * - ss_cold
     - 0.516 V
     - 0.516 V
     - 0.360 V
     - 0.471 V
     - 0.803 V
     - 0.807 V
   * - ff_hot
     - 0.504 V
     - 0.504 V
     - 0.348 V
     - 0.455 V
     - 0.853 V
     - 0.861 V

Every least VCE lies at 125 °C and every largest at −40 °C. The largest
steady-state VCE is Q2r's, 0.966 V at ff_hot, −40 °C and 3.6 V.

Runs outside CI
===============

Each of these runs was made once on the schematic of commit a72da5b with
``.venv/bin/python -m cistern.bandgap.schematic_study STUDY --jobs N``. The
trap, startup_off and feed studies ran with the study code as committed, which
adds the benches' ``rshunt`` option. The mismatch, psrr and q2_collector
studies ran before that option was added to the study, and the trap and
startup_off studies were also run once without it. Every run loads VREF with
1 pF and a 1 nA sink and writes into ``build/schematic_study/``.

.. list-table::
   :header-rows: 1
   :widths: 22 46 32

   * - Study
     - Figures
     - Verdict
   * - ``trap``, 9 conditions and 40 mismatch samples at ss_cold (seed 14)
     - The net current into z is positive from 0 V to 50 mV below the live
       point in every run. The least is 2.27 µA (ss_cold, −40 °C, at 2.03 V)
       over the nine conditions and 2.05 µA over the 40 samples, always at
       the top of the range, where the loop itself restores z. The switch
       draws current out of mi up to 1.61 to 1.63 V at −40 °C, 1.51 to
       1.52 V at 27 °C and 1.35 to 1.36 V at 125 °C, above the trap boundary
       at each temperature
     - met. With ``rshunt`` the check at ff_hot and −40 °C stopped, because
       z forced at the free point's VZ took 45 nA, more than the study's
       10 nA consistency limit. Without it that condition gave 2.71 µA, and
       one sample of that run did not converge. Both are listed misses
   * - ``startup_off``
     - VREF with the start-up against the same circuit without it, its live
       point held by a 200 µs transient from the live node voltages (``.ic``,
       a study run, not a bench): the shift is under 0.01 µV in all nine
       conditions (tt, ss_cold and ff_hot at −40, 27 and 125 °C). The
       switch carries at most 1.8e-14 A at the live point (ff_hot, 125 °C),
       which by the hand figure 0.59 × k × I × 1.65 VT / IQ3 moves VREF by
       2e-6 mV
     - met with a wide margin (limit 0.1 mV). The same comparison from a
       ``.nodeset`` alone held the live point at five of the nine
       conditions and fell to a dead or stuck point at the other four, so
       the transient hold gives the figure (run without ``rshunt``)
   * - ``mismatch``, 40 samples on the ss sections at −40 °C and 40 at
       125 °C (seed 15), each swept over −40 to 125 °C
     - The cold set solves at −40 °C and sweeps upwards, the hot set solves
       at 125 °C and sweeps downwards, on the same 40 draws. VREF sigma
       4.29 mV at −40 °C, 5.49 mV at 27 °C and 7.38 mV at 125 °C (36 cold
       samples), and 4.11, 5.25 and 7.05 mV (40 hot samples). Worst box TC
       69.07 ppm/°C, 8 of 40 samples above 50 ppm/°C, median 38.4 ppm/°C.
       Least Q3 current 2.185 µA, least Q3 VCE 0.794 V, least Q2 VCE
       0.355 V. Every finished sample is live at every point
     - the 125 °C sigma lies 0.05 to 0.38 mV above the 7 mV budget (row
       limit 10 mV), and mismatched dies at ss miss the 50 ppm/°C of the tc
       row (finding W1). Four cold samples did not converge before the
       study took the benches' ``rshunt`` option, a listed miss
   * - ``feed``, the 14 output units at 0.8 and 1.2 times their width
     - VREF at 27 °C 1.1942, 1.2221 and 1.2352 V at tt for 0.8, 1.0 and
       1.2. Box TC (unloaded) 84.9, 11.3 and 51.1 ppm/°C at tt, 62.6, 38.5
       and 90.9 at ss_cold, 102.6, 22.3 and 25.2 at ff_hot. Least Q3 current
       0.69 to 0.72 µA at 0.8
     - a feed error of 20 % breaks the tc row at every corner, so k must
       come from the mirror ratio, as it does (finding R2). Without
       ``rshunt`` the 0.8 runs at tt and ff_hot did not converge, and one
       re-solve at tt landed on a false state with VREF at 0.99 V and Q3
       starved, so a feed 20 % short leaves the loop a second state
   * - ``psrr``, 10 Hz to 10 MHz at tt (27 °C, 3.3 V) and ss_cold (−40 °C,
       3.0 V)
     - 75.4 and 75.1 dB at 1 kHz. Least over the band 46.3 dB at 3.2 MHz
       (tt) and 49.5 dB at 2.5 MHz (ss_cold) without decoupling, 49.0 and
       52.5 dB with both 2 pF capacitors
     - no decoupling is worth its area for the row (see Decoupling)
   * - ``q2_collector``, Q2's collector held 0.2 V higher
     - see Model range
     -

.. figure:: figures/bandgap_psrr.png

   Supply rejection of the schematic with and without cap_cmim decoupling,
   made by the ``psrr`` study (generated, committed).

The feed-ratio run answers finding R2 of the design review, and the mismatch
runs at the ss sections are the runs that the architecture asks for before the
corners count as closed.

Model range
===========

Every HBT sits below the 0.65 V of VBE at which the model card's measured
range starts once the block is hot, and Q2's VCE falls below the card's 0.4 V
floor: 0.353 V at tt, 0.360 V at ss_cold and 0.348 V at ff_hot, all at
125 °C. To see how much that matters, the ``q2_collector`` study holds Q2's
collectors 0.2 V higher with a source in series, which leaves the loop's
currents as they are.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 16 20

   * - Corner
     - VREF at 27 °C
     - Lifted
     - Box TC
     - Lifted
     - Q2 least VCE, lifted
   * - tt
     - 1.222144 V
     - 1.222302 V
     - 11.32 ppm/°C
     - 11.87 ppm/°C
     - 0.553 V
   * - ss_cold
     - 1.230122 V
     - 1.230283 V
     - 38.44 ppm/°C
     - 39.56 ppm/°C
     - 0.560 V
   * - ff_hot
     - 1.216858 V
     - 1.217014 V
     - 22.23 ppm/°C
     - 21.59 ppm/°C
     - 0.548 V

VREF moves by 0.16 mV and the TC by at most 1.1 ppm/°C. Within the model, Q2's
low VCE therefore costs little, because its collector current depends only
weakly on VCE there. The model itself is fitted above 0.4 V, so the figure at
125 °C rests on the model's extrapolation, and the datasheet will state that.
The TC figures of this study are those of the unloaded sweep, so they lie below
the dc bench's worst of four loads.
