=============
Design review
=============

This page holds the findings of the design review of the first architecture
and of the later reviews of the plan. For each finding you get the case that
failed, its severity, the fix as now planned (or the reason there is none) and
the test or run that covers it. The figures of R1 to R9 come from the ngspice
rebuilds of the core on the kit's models that were made for the design review
of the first architecture. The figures of S1 and S2 are those of the second
review of the plan, those of T1 to T6 come from the trial of the changed
plan, those of U1 to U8 from the review of the sized core, those of V1 to
V5 from the review of the changed plan, and those of W1 onwards from the
review of the core sized again for 125 °C. A step is a step of the order of work in the architecture,
and a pending row is a row of ``signoff/pending``, which leaves that list once
its item is met.

Design review of the first architecture
=======================================

.. list-table::
   :header-rows: 1
   :widths: 4 14 26 7 24 25

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The supply-current budget was wrong.
     - The plan took I1 and I2 together as 6 µA, but each of them was 6 µA.
       At bcs and 125 °C rhigh drops to 0.596 of its value at 27 °C, so at
       ff_hot the core alone drew 27 µA and the whole block 41 to 48 µA
       against the 40 µA limit. Three separate rebuilds gave the same result.
     - high
     - I1 and I2 are 3 µA each at 27 °C. The currents are budgeted at the
       resistor value of ff_hot, and the sizing code chooses the material of
       the core resistors.
     - Built in part. The sizing of step 2 (``cistern/bandgap/sizing.py``,
       ``doc/derivation.rst``) solves the core at every corner and
       temperature and refuses a design whose largest supply current reaches
       40 µA. It chose rppd for the core: the chosen design draws at most
       15.32 µA at ff_hot by the sizing and 15.31 µA in the kit check
       (``python -m cistern.bandgap.core_bench``), against 22.66 µA for the
       same currents in rhigh. Row idd at ff_hot and 3.6 V comes with the
       benches of step 4 (pending ``bandgap:spec:idd``).
   * - R2
     - The feed did not follow the core, so the current and VBE of Q3
       drifted.
     - With the feed set by (VZ − VGS) / Rb, Q3 carried 1.2 to 15 µA over
       the corners, and no single value of R1 met tc at all three corners
       (4, 153 and 52 ppm/°C). At ss, wcs and 125 °C VZ fell to 1.24 V and
       Q3 was starved. A feed cut by 12 % moved the best TC from 37 to
       66 ppm/°C.
     - high
     - The feed is k × I2, taken from the replica Q2r and R3r on b0. The
       sizing includes the VBE and the base current of Q3 and is checked
       against a simulation of the same netlist, never against an ideal feed.
     - Built in part. The sizing feeds z with 26 times the replica's
       collector current and includes Q3's VBE and base current. Over −40 to
       125 °C Q3 carries 2.22 to 3.87 µA at ss_cold, 2.38 to 4.19 µA at tt and
       2.52 to 4.49 µA at ff_hot, and one value of R1 gives 12.6, 26.0 and
       28.8 ppm/°C at tt, ss_cold and ff_hot in the kit check with an ideal
       copying feed (``doc/derivation.rst``). A 1 % feed error moves VREF by
       0.76 mV. Step 3 builds the HV PMOS mirror (pending
       ``unbuilt:hv-pmos-mirror``) and step 4 adds row tc at all three
       corners (pending ``bandgap:spec:tc``). The dc run with the feed scaled
       by 0.8 and 1.2 is made outside CI, and no pending row names it yet.
   * - R3
     - The Monte Carlo sigma of VREF was at its limit.
     - The 40-seed run of signoff gave 9.74 mV and a second rebuild 9.8 mV,
       against the 10 mV limit and the 7 mV of the plan. The gain from ΔVBE
       to VZ is about 15 rather than 13, and the 1 MΩ divider at 0.5 µm
       width added 4 to 5 mV that the plan had left out. A sigma taken from
       40 samples scatters by about 11 % by itself.
     - high
     - Q1 and Q5 have 16 units each and Q2 has 128, or ΔVBE is made larger.
       The divider has at least 2000 µm² of resistor area, and the budget on
       VREF is 7 mV.
     - Built in part. The npn array template draws one npn13G2 instance per
       unit (Nx = 1), which the kit's mismatch model needs because it draws
       the area of every instance on its own, and ``tests/test_npn_instances.py``
       counts them in the extracted netlist of every npn sample cell (V1).
       The sample cell npn_16to128 draws 16 and 128 units in common centroid
       and passes drc, lvs and pex in ``signoff/primitives.toml``. The
       sizing now holds the estimate at −40, 27 and 125 °C to 7 mV (V2) and
       chose I1 = 9 µA and I2 = 2 µA with 16, 16 and 128 units, a larger
       ΔVBE rather than more units, and a 2000 µm² rhigh divider. Its
       estimate is 3.82, 4.88 and 6.54 mV at −40, 27 and 125 °C, of which Q1
       gives 5.79 mV at 125 °C (``doc/derivation.rst``). The Monte Carlo of
       300 samples of the kit check is given under V2. Every rhigh core is
       refused (9.07 to 13.68 mV at 125 °C). The sample cell rhigh_strip
       draws the divider as 200 rhigh segments of 1 × 10 µm and passes drc,
       lvs and pex, and the strip bench's rows hold the sigma of the divider
       ratio (``doc/resistor_strip.rst``). Row vref_sigma comes with step 4
       (pending ``bandgap:spec:vref_sigma``).
   * - R4
     - The PSRR margin was too small.
     - The impedance at z is 1.65 VT / IQ3, which is 4 to 46 kΩ and not
       2 kΩ. A 2/4 µm mirror gave 45 to 48.5 dB at 125 °C and 3.0 V against
       the 50 dB limit. At ss, −40 °C and 3.0 V only 0.9 V of headroom is
       left for the feed.
     - medium
     - The feed is a wide-swing cascode or a single device with L of at
       least 10 µm. Its output resistance must be at least 180 times the
       impedance at z at the lowest current of Q3.
     - Built in part. The feed mirror is a plain pair of sg13_hv_pmos units
       of 4/10 µm, one unit in and 14 out for the core sized again for
       125 °C, drawn as the sample cell hvp_mirror (``doc/mos_row.rst``).
       Its mirror bench, on the extracted netlist at the replica's three
       currents (1.025, 0.722 and 1.508 µA), gave a least output resistance
       of 22.90 MΩ at tt, 16.27 MΩ at ss_cold and 29.09 MΩ at ff_hot,
       against 2.736 MΩ, which is 180 times the 15.2 kΩ of U3 (row
       mirror_rout of ``signoff run signoff/primitives.toml`` at commit
       bf5d785). The sizing now refuses a design whose 1.65 VT / IQ3
       exceeds 15.2 kΩ anywhere, and the chosen one reaches 13.19 kΩ.
       Row psrr at all 18 conditions comes with step 4 (pending
       ``bandgap:spec:psrr``).
   * - R5
     - The cascode did not keep Q3 out of saturation.
     - With the gate of MN1 on x, c3 sat at 0.02 to 0.56 V. At ss, wcs and
       125 °C Q3 saturated, VREF rose by 60 mV and VCE fell below the 0.4 V
       floor of the model.
     - medium
     - The gate of MN1 is placed on a tap of R2 about 0.5 V above x, and MN1
       is at least 20/1 µm. The dc bench prints the least VCE of Q3, which
       must stay at 0.4 V or more. The datasheet states that the model is
       used outside its range below 0.65 V of VBE.
     - Built in part. The sizing places MN1's gate 21 of R2's 36 segments
       above x, at least 0.374 V above x over every corner and temperature,
       and now holds Q3's VCE, the tap less MN1's VGS from the
       sg13_hv_nmos table, to 0.4 to 1.5 V: it predicts 0.799 to 0.958 V.
       The kit check gives 0.803 to 0.958 V over the four corners and −40 to 125 °C
       (``doc/derivation.rst``). MN1 and MN2 are drawn at 20/1 µm with two
       fingers each, in common centroid with MN1's gate on t, as the sample
       cell hvn_group, which passes drc, lvs and pex in
       ``signoff run signoff/primitives.toml`` at commit bf5d785. The mirror
       bench holds the feed within 1 % of 14 times its input down to a VSD
       of 0.33 to 0.43 V over the three corners (row mirror_headroom of the
       same run), at least 0.47 V less than the 0.905 V that the largest VZ
       leaves below a 3.0 V supply, so the feed keeps its ratio at the VZ of
       every corner and MN1 finds z where the sizing put it.
       Step 4 adds the figures of Q3 to the dc bench at every corner (pending
       ``unbuilt:bandgap-schematic``), and the start-up devices of the
       group are still to come (pending ``unbuilt:hv-nmos-group``). The
       datasheet comes with step 6 (pending ``unbuilt:datasheet``).
   * - R6
     - The start-up row could pass a reference that never starts.
     - The row measured settling at 100 µs to the final value of VREF
       itself. A reference that falls back to 0 V settles to 0 V and passes.
       A VREF that stays flat at 0 V makes the measure fail, and a failed
       measure voids the run.
     - high
     - Settling is measured against the value of the DC operating point, and
       the bench prints 100 µs for t_start_us when VREF never settles. A
       planted fault weakens the start-up.
     - Not built yet. Row startup comes with the benches of step 4 (pending
       ``bandgap:spec:startup``). The planted weak start-up, with
       ``fails = "spec:startup"``, comes with the layout of step 5 (pending
       ``unbuilt:bandgap-layout``). S1 below adds a check of the operating
       point.
   * - R7
     - A spec row cannot catch a layout fault that changes the wiring.
     - With Q2 drawn at 1:1 the extraction keeps only the labels of the top
       cell. The inner probes of the benches then fail and the run is void,
       and a void run is not a catch.
     - low
     - lvs catches the ratio fault that is made in the layout only. A second
       fault sets N = 1 in both views and is caught by the spec rows.
     - npn_1to8 has two planted faults in ``signoff/primitives.toml``.
       ``tests/faults/npn_ratio_layout.patch`` collapses the emitter ratio to
       1:1 in the npn array template only and is caught by lvs of npn_1to8.
       ``tests/faults/npn_ratio_params.patch`` collapses it to 1:1 in the
       parameter file of the cell, which both the schematic generator and
       the layout read, and is caught by ``spec:npn_dvbe``. The two ratio faults
       of the block come with the layout of step 5 (pending
       ``unbuilt:fault-emitter-ratio``).
   * - R8
     - The name of a figure overwrote the output net.
     - In a deck whose output net was vref, ``meas dc vref ...`` replaced the
       vector of that node. The TC printed as 0 at every corner, and signoff
       took tc and tc_stretch as met. With the net renamed, the same circuit
       gave 5 to 41 ppm/°C.
     - high
     - No bench net shares a name with a figure that the bench prints, and
       the tests recompute every computed figure from the printed sweep.
     - For the pair bench, ``tests/test_pair_bench.py`` recomputes the printed
       dvbe_mv from the printed base voltages and compares it with
       n·VT·ln 8. The test that recomputes tc_ppm from the printed sweep
       comes with the benches of step 4 (pending
       ``unbuilt:bandgap-schematic``).
   * - R9
     - The library had no HV NMOS template.
     - MN1, the replica cascode and the start-up devices are sg13_hv_nmos,
       and the block must be built whole from the primitives.
     - low
     - An HV NMOS group template is added and signed off as the sample cell
       hvn_group.
     - Not built yet. The template and lvs of hvn_group come with step 3
       (pending ``unbuilt:hv-nmos-group``), and lvs of bandgap with the layout of
       step 5 (pending ``unbuilt:bandgap-layout``).

Second review of the plan
=========================

.. list-table::
   :header-rows: 1
   :widths: 4 14 26 7 24 25

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The start-up and ac rows can pass a core that is not running.
     - At ss, 125 °C and 3.6 V the operating point and the end of the ramp
       can both land in the same wrong state, which is either the zero state
       or a stuck state with VREF near 0.5 V. t_start_us is then a few µs,
       vce_startup passes and psrr can read high from a dead core. The
       planted weak start-up can escape in the same way.
     - high
     - Every DC solution of every bench must be live before a figure is
       taken from it: each dc temperature point, each hbtshift section, each
       Monte Carlo sample and the operating points of the startup and ac
       benches. Live means VREF between 1.10 and 1.35 V and, for startup and
       ac, within 5 mV of the dc bench's VREF at the same corner, temperature
       and supply. A dead point makes the run fail rather than print a
       number, the startup bench prints 100 for t_start_us and still runs
       its transient for vce_peak, and the ac bench prints a failing
       psrr_db. The supply source has an explicit ``dc {vdd}`` so that the
       operating point is solved at the full supply. See T1, T4 and T5.
     - Not built yet (step 4). The rule is carried in the reasons of the
       pending rows ``bandgap:spec:startup``, ``bandgap:spec:psrr``,
       ``bandgap:spec:tc`` and ``bandgap:spec:vref_sigma``.
   * - S2
     - No load on VREF is defined.
     - VREF is an unbuffered divider tap with an output resistance of
       0.56 × 0.44 × R, which is 0.49 to 0.99 MΩ for a divider of 2 to
       4 MΩ, and no load has been agreed or simulated. A DC load of 0.2 µA
       (one HBT base) pulls VREF from 1.22 V to below the 1.15 V limit. A
       load of 10 pF adds a time constant of 5 to 10 µs, so settling to 1 mV
       takes 35 to 70 µs against the 20 µs limit.
     - high
     - The load rule below.
     - Not built yet (step 4). The rule is carried in the reasons of the
       pending rows ``bandgap:spec:tc``, ``bandgap:spec:startup`` and
       ``unbuilt:datasheet``.

Load rule for VREF
------------------

VREF may be loaded by MOS gates only: at most 1 nA of DC current, sunk or
sourced, up to 125 °C, and at most 1 pF. The datasheet states this load, and a
user who needs more, such as a bias generator whose input is an HBT base,
adds a buffer of its own. The next release's PTAT bias generator therefore
either presents only a MOS gate to VREF or brings that buffer. The benches
apply the load as follows. The dc bench runs with four loads (none, a 1 nA
sink, a leakage-like sink of 1 nA × 2^((T − 125 °C)/10 °C) and the same as a
source) and reports the worst TC of the four, because a load that grows with
temperature bends the curve more than a constant one (T2). The startup
bench loads VREF with 1 pF and a 1 nA sink, and the tap is sized so that
Rth × (C_mim + 1 pF) still settles within the start-up budget at −40 °C with
wcs resistors (T3). The ac, hbtshift and Monte Carlo benches load VREF with
1 pF and a 1 nA sink. Note that the locked specification does not name this
load, so it is a condition of the project's own benches and datasheet.

Trial of the changed plan
=========================

Before it was adopted, the changed plan (the live operating point of S1 and
a first load rule of 1 nA and 1 pF in every bench) was given, with the
requirements alone, to a separate reviewer who tried to break it. The
reviewer used small ngspice decks of ideal elements with the kit's rhigh
temperature coefficients. The decks were scratch work and are not part of
the project. Its findings, and what the plan now does about each, are below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 7 29

   * - ID
     - Case
     - Figures
     - Severity
     - Fix now in the plan
   * - T1
     - The first rule checked the operating point in the startup and ac
       benches only, so a dc sweep that converges to the zero state at
       ss_cold or ff_hot passes tc. The 1 nA sink makes the dead VREF
       slightly negative.
     - A dead 4 MΩ divider gave VREF of −1.15 to −0.78 mV and a box TC of
       −2235 ppm/°C, which passes a bare ``max = 50``. One dead sample in 40
       raised the Monte Carlo sigma to 198 mV, and 40 dead samples gave
       about 2 µV.
     - high
     - Every DC solution is checked (S1), and a dead point fails the run.
       The dc bench steers the solver with ``.nodeset`` at the live values,
       and the tests of the TC measure include a case with a negative VREF.
   * - T2
     - A constant 1 nA sink is not the worst load that the limit allows.
     - On a divider whose TC was 47.8 ppm/°C unloaded, a constant sink gave
       46.0, a constant source 49.5 and a leakage-like sink 51.7 ppm/°C.
     - medium
     - The dc bench runs four loads and reports the worst TC (load rule).
   * - T3
     - The 1 pF load lengthens start-up, and a reference sized for an
       unloaded tap fails.
     - With a tap time constant of 0.99 µs, the 10 µs ramp settled in 16.0 µs
       unloaded and 23.6 µs loaded at −40 °C, and in 27.5 µs with wcs
       resistors. The 1 µs ramp gave 17.0 µs loaded.
     - medium
     - The tap is sized for Rth × (C_mim + 1 pF) at −40 °C and wcs (load
       rule).
   * - T4
     - The window of 1.10 to 1.35 V accepts a stuck state within about 10 %,
       such as a start-up circuit that never lets go or a rail clamped at
       three VBE (VREF near 1.18 V).
     - The window allows a rail of 1.96 to 2.41 V.
     - low
     - The operating point of the startup and ac benches must also lie
       within 5 mV of the dc bench's VREF at the same condition (S1).
   * - T5
     - A supply given only as a PWL makes the operating point use its value
       at t = 0, so the check fires on a sound reference. A failed ac run
       must still print a figure, and a dead start-up must still measure
       vce_peak.
     - With a PWL supply alone the operating point gave −2.24 mV while the
       transient started up to 1.337 V.
     - low
     - The supply has an explicit ``dc {vdd}``, the ac bench prints a
       failing psrr_db and the startup bench always runs its transient (S1).
   * - T6
     - A start-up that leaves the zero state as a DC solution might let the
       operating point land there on a sound reference.
     - Not reproduced: a self-biased core with a kick capacitor found the
       live state with direct iteration, gmin stepping and source stepping.
     - low
     - The ``.nodeset`` of T1 also covers this case.

The reviewer found that a sound reference stays inside the window at tt,
that the 1 pF load moves the VREF pole to no lower than 80 kHz and so leaves
psrr at 1 kHz unchanged, and that the load shifts Monte Carlo and hbtshift
by a common offset of about 1 mV.

Review of the sized core
========================

The sizing (``python -m cistern.bandgap.sizing``, see the band-gap derivation
guide) departs from the plan in four points: the replica Q2r carries about
0.39 µA at 27 °C (8 units at a quarter of Q1's current density) instead of
1 to 3 µA, with a feed ratio k of 26; the core resistors are rppd and the
divider is rhigh; R2's tap t sits 36 of 59 segments above x, about 0.5 V
at 27 °C but only 0.39 V at −40 °C because the current in R2 is PTAT; and MN1
and MN2 are sg13_hv_nmos 20/1 µm with 2 fingers.
Before the change was kept, it was given with the requirements alone (the
locked specification, the plan and the kit notes) to a separate reviewer who
tried to break it. The reviewer rebuilt the core from the plan's device table
and the design file in ngspice decks of its own on the kit's models, every npn
unit and resistor segment its own instance, with an ngspice copy of k times
the replica current and a weak start-up current into z standing in for the
parts that are not sized yet. The decks were scratch work and are not part of
the project. The rebuild gave VREF within 0.1 mV and the box TC within
0.7 ppm/°C of the sizing's prediction at all three corners. Its findings are
below.

.. list-table::
   :header-rows: 1
   :widths: 4 26 30 7 33

   * - ID
     - Case
     - Figures
     - Severity
     - Fix, or why there is none
   * - U1
     - The zero-current state reaches up to a rail of 1.33 V. With z forced
       and no start-up, the feed supplies less than the core and the divider
       draw until z passes an unstable crossing. A start-up that lets go
       below it leaves the block hung.
     - The crossing lies at 1.32 to 1.33 V at −40 °C, 1.07 V at 27 °C and
       0.67 V at 125 °C at all three corners, with a shortfall of up to
       0.43 µA (ff at −40 °C). About 0.3 V of it comes from the divider's
       current. A stand-in start-up that faded at z = 1.0 or 1.2 V left
       ss_cold at −40 °C hung for the whole 100 µs with VREF at 0.60 and
       0.72 V, and one that faded at 1.7 V started. An sg13_hv_nmos sensing
       z directly conducts from 0.58 to 0.68 V, so it would let go inside
       the trap.
     - high
     - Not built yet. The start-up must keep pushing until z is above
       1.45 V at every corner and let go below 1.9 V (for example a sensing
       device with diode-connected npn13G2 in its source, or sensing the
       feed current), and the start-up bench must include ff at −40 °C.
       Carried in the pending row ``bandgap:spec:startup``.
   * - U2
     - An error in the feed ratio k moves VREF and tilts the TC in opposite
       directions at ss_cold and ff_hot.
     - VREF moves 0.8 mV per percent of k (the sizing gives 0.757 mV). With
       k 10 % low the box TC was 52.6 ppm/°C at ff_hot, and with k 10 %
       high 48.1 ppm/°C at ss_cold.
     - medium
     - The feed mirror holds the whole error of k, systematic plus three
       sigma, within ±3 % (see U6). The rows of the mirror bench allow 0.5 %
       of systematic error and a sigma of 0.833 %. On the extracted
       hvp_mirror of the core sized again for 125 °C (k = 14) the error was
       +0.045 % at tt, −0.076 % at ss_cold and +0.127 % at ff_hot (the
       largest of the replica's three currents), and 40 samples at tt gave a
       sigma of 0.283 % (rows mirror_ratio and mirror_k_sigma of
       ``signoff run signoff/primitives.toml`` at commit bf5d785). With
       k = 14 the sizing's feed gain is 0.86 mV per percent of k at 27 °C
       and 1.20 mV at 125 °C.
   * - U3
     - A plain long-channel sg13_hv_pmos mirror at the replica's 0.39 µA.
     - With 4/10 µm and 10/20 µm units, k stayed within 0.15 % of 26 over
       −40 to 125 °C at all corners, the feed kept 0.91 V of headroom at
       ss_cold and the least PSRR at 1 kHz was 70.75 dB. The impedance at z
       was 11.7 to 15.2 kΩ, so 50 dB asks for about 2.8 MΩ from the feed.
     - none
     - None needed. The mirror input sits one VSG below the supply, because
       with MN2's drain at the supply PSRR fell to 61.6 dB at 3.6 V.
   * - U4
     - The tap's 0.39 V above x at −40 °C could let MN1 or Q3 saturate.
     - Q3 kept a VCE of at least 0.80 V, and no npn exceeded 1.02 V, at the
       three corners and four crossings of MOS, HBT and resistor sections
       with 3.0 and 3.6 V. MN1 had a VDS of 1.17 to 1.25 V against a
       saturation voltage of 0.09 to 0.16 V.
     - none
     - None needed.
   * - U5
     - The small replica current against leakage at 125 °C.
     - The replica's 8 units leak about 0.72 nA and MN2 0.28 nA at ff_hot
       and 125 °C, 0.18 % of the replica's 0.568 µA, while Q2's 128 units
       leak 0.26 % of its current. The two sides shift alike.
     - none
     - None needed. Recheck at 125 °C if the replica is ever cut below
       0.1 µA.
   * - U6
     - The three sign-off corners move the HBT and resistor sections
       together. Crossed sections widen the TC.
     - With mos_ss at 3.0 V, hbt_bcs with res_wcs gave 41.48 ppm/°C and
       hbt_wcs with res_bcs 36.57 ppm/°C. With k 5 % low the first reached
       52.2 ppm/°C. VREF at 27 °C moved 18.4 mV between hbt_bcs and hbt_wcs
       at tt, against the 2 mV of the row hbt_shift.
     - medium
     - Not made in this sizing. The sizing still centres R1 between ss_cold
       and ff_hot. The crossings bench is carried in the pending row
       ``unbuilt:crossings``, and the tolerance of k in U2 is ±3 % because
       of this case. No untrimmed core can meet hbt_shift, because IS moves
       by about ±26 % between the HBT sections, so that row stays unmet
       unless R1 is trimmed.
   * - U7
     - The mismatch sigma of VREF against the 7 mV budget.
     - A Monte Carlo run of 300 fixed seeds at tt and 27 °C, every device
       drawing its own mismatch, gave 7.07 mV against the sizing's 6.92 mV
       from the kit's mismatch terms. Its seven blocks of 40 seeds gave 6.03 to 8.31 mV. At ss,
       wcs and 125 °C 40 seeds gave 7.8 mV. A 4/10 µm mirror added 0.43 mV
       (a sigma of k of about 0.55 %).
     - low
     - The budget of 7 mV is met only on average, and the 10 mV limit has
       about 30 % margin. Q1 gives 6.27 mV of the 6.92 mV, so more units in
       Q1 buy the most if margin is needed. The row ``vref_sigma`` stays
       pending until the block is built.
   * - U8
     - A bench that closes the loop with an ideal copy of the replica
       current and no capacitance on z oscillates.
     - With only device capacitance on z, a 0.2 µA step into z at ss_cold
       set z swinging between 0.41 and 4.68 V with a period of about 10 µs.
       With 2 pF on z it settled within 2.8 µs, and with the 4/10 µm mirror
       within 0.4 µs.
     - low
     - The core bench of the sizing solves operating points only, which do
       not depend on the loop's stability. A transient bench with a
       stand-in feed must give the stand-in the mirror's gate pole, and the
       block's own benches use the real mirror.

The reviewer also found three simulator hazards that the benches avoid. A
random seed set in ngspice's ``.spiceinit`` did not make the mismatch draws
repeatable, and ``.options seed=N`` in the deck did. A unit suffix after a
parameter in braces (``w={wp}u``) is read as metres. A temperature sweep from
27 °C in 5 °C steps ends at 122 °C, not at 125 °C.

The reviewer found sound the rebuild's agreement with the sizing, the feed's
headroom and PSRR with a plain long mirror, Q3's VCE and MN1's saturation
with the lower tap, and the leakage of the small replica. It did not check
the real start-up and decoupling, a wide-swing cascode feed, PSRR above
1 kHz, noise, phase margin, MOS mismatch on its own, any layout, or the other
design variants of the sizing.

Review of the changed plan
==========================

The plan changed once the core was sized and its primitives were drawn. A
separate reviewer with the requirements and the changed plan ran small decks
of its own (a 16:128 pair in Monte Carlo at 27 and 125 °C, sg13_hv_nmos
operating points, resistor corner factors). Its findings, and what the project
now does about each, are below.

.. list-table::
   :header-rows: 1
   :widths: 4 14 26 7 24 25

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - A Monte Carlo on a netlist whose parallel npn13G2 units are merged
       sees one draw per device.
     - The kit's model draws one 10 % area sample per instance. With Q1 as
       one m = 16 device and Q2 as one m = 128 device, σ(ΔVBE) was 3.53 mV
       against 0.733 mV for separate units, 4.8 times, which would put the
       VREF sigma near 30 mV.
     - medium (a guard)
     - Every unit stays its own instance in the schematic and in the
       extracted netlist that the Monte Carlo runs on.
     - ``tests/test_npn_instances.py`` extracts every npn sample cell of
       ``signoff/primitives.toml`` with ``signoff extract`` and counts the
       npn13G2 instances of each device in the flat netlist and in the
       schematic. An instance with m or Nx above 1 counts once, and a device
       with fewer or more instances than its units fails. npn_1to8 holds 1
       and 8, npn_16to128 16 and 128, with 16 and 52 dummies. Cases with a
       merged m = 16 device, 15 of 16 units, two Nx = 8 instances, a garbled
       line and an empty or missing file all fail. The Monte Carlo of the
       kit check writes the drawn area of every npn13G2 instance of every
       sample and fails when two share a draw. The same test flattens the
       block's schematic ``cells/bandgap.spice``, the netlist that the three
       Monte Carlo rows simulate until the layout exists, and finds exactly
       one npn13G2 instance per unit of each of the six devices, none
       scaled, and every dummy on vss.
   * - V2
     - The VREF sigma was budgeted at 27 °C, but the rows hold over −40 to
       125 °C and the HBT part grows with absolute temperature.
     - With the same draws, the sigma at 125 °C is 1.327 times the one at
       27 °C and at −40 °C 0.786 times. The first sized core's 6.94 mV at
       27 °C becomes about 9.2 mV at 125 °C, against the 10 mV limit.
     - high
     - The lock holds rows vref_sigma_cold and vref_sigma_hot as well, and
       the budget is 7 mV at every temperature.
     - The sizing estimates the sigma at −40, 27 and 125 °C, each part at
       its own temperature, and refuses a design over 7 mV at any of them
       (``tests/test_sizing.py``: a design just past 7 mV at each
       temperature, a worst temperature other than 125 °C in every order).
       It chose I1 = 9 µA and I2 = 2 µA with 16/16/128 units, 3.82, 4.88
       and 6.54 mV (``doc/derivation.rst``). The kit check's Monte Carlo at
       tt and seed 13 (``python -m cistern.bandgap.core_bench
       --monte-carlo 300 --temp T --seed 13``) gave, at commit d5a9606,
       4.930 mV from 300 samples at 27 °C (ratio 1.010), and the same command
       at commit ab2479a, which runs the same code, gave 6.639 mV from the
       224 samples that the 125 °C run finished before it was stopped
       (ratio 1.016). The 300-sample run at 125 °C is a listed miss. On the
       schematic the three rows give 4.41, 3.55 and 5.77 mV at 27, −40 and
       125 °C from 40 samples (``signoff run signoff/bandgap.toml`` at commit
       a72da5b), and 4.34, 3.48 and 5.71 mV at commit a82c9fb, whose
       schematic also lists the dummies of the strips and MOS rows. They stay
       pending for the layout.
   * - V3
     - The start-up time budget was miscounted, and a capacitor on vref
       breaks it.
     - 20 µs less 5 µs to spare less the ideal start-up's 11.5 µs at
       ss_cold leaves about 3.5 µs. The divider seen from vref is about
       1.05 MΩ at ss_cold, so each pF on vref adds about 7 µs to the
       settling to 1 mV.
     - medium
     - The start-up's own delay has about 3.5 µs at ss_cold, and vref
       carries no capacitor unless the startup row keeps 5 µs to spare with
       the 1 pF and 1 nA load.
     - Built in part. VREF carries no capacitor, and the schematic has no
       decoupling at all (the band-gap block guide gives the reasons). The
       startup row is met on the schematic at every condition, worst
       17.38 µs at ss_cold, −40 °C, 3.0 V and a 10 µs ramp
       (``signoff run signoff/bandgap.toml`` at commit a72da5b), so it keeps
       2.6 µs to spare, not 5 µs. The start-up's own delay is therefore
       about 5.9 µs against the ideal start-up's 11.5 µs, not 3.5 µs. This is
       a listed miss of the budget, not of the row. A stronger switch (one
       1/2 µm device) settled that condition in 15.2 µs but never settled
       with 1 µs ramps at −40 °C, where the block fell into a relaxation
       cycle.
   * - V4
     - A fixed push threshold cannot be met by a sense made of VGS or VBE
       stacks.
     - The trap boundary falls by about 3.9 mV/°C (1.32 V at ss_cold,
       0.67 V at ff_hot), while the VGS of sg13_hv_nmos at 0.19 µA runs from
       0.703 to 0.477 V over the corners.
     - medium
     - The start-up is judged by its effect: the net current into z is
       positive for every forced z from 0 V to 50 mV below the live point
       at every corner, temperature and mismatch sample, and it is off at
       the live point.
     - Built in the schematic. The sense of the start-up is z through two
       gate-source drops (XMSENSE over the diode XMLEVEL), which fall with
       temperature as the trap boundary does. The study
       ``python -m cistern.bandgap.schematic_study trap`` forces z from
       2.2 V to 0 V at tt, ss_cold and ff_hot at −40, 27 and 125 °C and in
       40 mismatch samples at ss_cold: the net current into z is positive
       over 0 V to 50 mV below the live point in every run, least 2.05 µA,
       and the switch lets go at 1.61 to 1.63 V at −40 °C and 1.35 to
       1.36 V at 125 °C (the band-gap block guide, runs outside CI). The
       start-up devices are not drawn yet (pending
       ``unbuilt:hv-nmos-group``).
   * - V5
     - The replica figures of the plan were stale, so the start-up's
       off-state had no budget.
     - The plan said Q2r 1 to 8 units at 1 to 3 µA, and the sizing then
       had 8 units at 0.39 µA and k = 26, so a current left in the mirror
       input came out 26 times larger at z.
     - medium
     - The plan takes Q2r, the replica current and k from the design file.
     - The design file now gives Q2r 8 units at 1.02 µA (0.72 µA at ss_cold
       and −40 °C, 1.51 µA at ff_hot and 125 °C) and k = 14. The sizing's
       feed gain, 1.20 mV per percent of k at 125 °C and tt, puts 0.1 mV of
       VREF at about 18 nA into z, so about 1.3 nA left in the mirror input.
       This is a hand figure from the sizing. The review's own figure was
       about 130 pA at k = 26, which the change of k alone would raise to
       about 240 pA, so the two differ by more than k explains, and the
       study run of VREF with and without the start-up at ff_hot decides.
       The study ``python -m cistern.bandgap.schematic_study
       startup_off`` then measured VREF with and without the start-up at
       tt, ss_cold and ff_hot at −40, 27 and 125 °C. The switch leaves at
       most 1.8e-14 A in the mirror input at the live point, far under
       either budget, and VREF moves by under 0.01 µV.

Review of the core sized again for 125 °C
=========================================

Before the new sizing was kept, the design file and the requirements alone
(the locked specification and the architecture's budgets) were given to a
separate reviewer who tried to break the new core. The reviewer rebuilt it
from the design file in ngspice decks of its own on the kit's models, every
npn unit and resistor segment its own instance, with the feed either the real
4/10 µm sg13_hv_pmos mirror of one input and 14 output units or an ideal copy,
and a stand-in start-up current into z. The decks were scratch work and are
not part of the project. At the nominal corners every budget held and the
rebuild agreed with the sizing and the kit check: box TC 11.15, 37.07 and
23.25 ppm/°C at tt, ss_cold and ff_hot (11.10, 36.78 and 23.05 with the real
mirror), largest supply current 22.63 µA, Q3's VCE 0.803 to 0.958 V, the
impedance at z at most 12.88 kΩ, PSRR at 1 kHz at least 67.4 dB over the 18
points with the real mirror, and a VREF sigma of 3.66 mV at −40 °C and
4.70 mV at 27 °C from 100 samples each. The loop has only the zero state, one
unstable state and the live state. Its findings are below.

.. list-table::
   :header-rows: 1
   :widths: 4 26 30 7 33

   * - ID
     - Case
     - Figures
     - Severity
     - Fix, or why there is none yet
   * - W1
     - The box TC fails on mismatched dies at ss_cold.
     - 80 samples at ss_cold and 3.0 V with the real mirror: 14 above
       50 ppm/°C, the worst 66.75 ppm/°C, mean 37.1 and sigma 13.1 ppm/°C.
       A sample's TC follows its VREF at 27 °C (correlation 0.97, about
       2.5 ppm/°C per mV).
     - high
     - Not fixed. The tc row is judged at the nominal corners, where the
       design meets it, but the block must meet it on real dies too. The
       fix is a smaller Q1 part of the VREF sigma or a trim at 27 °C, and
       the sizing should then hold the TC with mismatch as a budget. Listed
       as a miss of this sizing.
   * - W2
     - hbt_wcs crossed with res_bcs lies close to the TC limit, and the
       sizing does not predict that crossing.
     - 46.83 ppm/°C at 3.3 V, 46.44 at 3.0 V with mos_ss and 46.98 at 3.6 V
       with mos_ff. With mismatch 17 of 40 samples exceed 50 ppm/°C, the
       worst 76.8.
     - medium
     - Not fixed. The sizing and the kit check predict and run hbt_bcs with
       res_wcs (36.2 ppm/°C). The other crossing goes into the sizing's
       corner list with W1. Carried in the pending row
       ``unbuilt:crossings``.
   * - W3
     - A 40-sample sigma at 125 °C can exceed the 7 mV budget.
     - 120 samples with the real mirror gave 6.30 mV (sizing 6.54 mV), and
       the first 40 of them 7.13 mV. The 10 mV row passes.
     - medium
     - None needed for the row. The budget is judged on the estimate and on
       runs of 120 samples or more, never on a block of 40.
   * - W4
     - Escaping the zero state needs a strong start-up at −40 °C.
     - The unstable state sits at VZ 1.345 V at −40 °C (1.105 V at 27 °C,
       0.73 V at 125 °C). A 0.5 µA stand-in start-up at ss_cold, −40 °C and
       a 10 µs ramp settled at 20.8 µs against 20 µs, and 1 µA at 13.5 µs.
     - medium
     - For the start-up of step 4: it must lift z above 1.4 V with about
       1 µA, or also pull the mirror gate down. Carried in the pending row
       ``bandgap:spec:startup``.
   * - W5
     - VREF turns up above 105 °C.
     - +2.25 mV at tt and +3.35 mV at ss_cold from 105 to 125 °C, about a
       third of the ss_cold box. Lifting Q2's collector by 0.3 V moves the
       TC only from 37.07 to 38.64 ppm/°C, so Q2's low VCE is not the cause.
     - low
     - Not explained yet. To be found before the core is centred again for
       W1.
   * - W6
     - Q2 runs below the model card's VCE range.
     - 0.342 to 0.360 V at 125 °C, against 0.4 V. Lifting Q2's collector
       moves VREF at 27 °C by 0.2 mV.
     - low
     - Accepted with a note in the datasheet; the kit check prints it.
   * - W7
     - hbt_shift cannot be met untrimmed.
     - VREF at 27 °C moves −7.98 mV at hbt_bcs and +10.65 mV at hbt_wcs,
       against 2 mV.
     - low
     - As U6. Carried in the pending row ``unbuilt:hbt-shift-bench``.
   * - W8
     - R3 drawn one segment short.
     - VREF 1.380 V and a TC of 400 ppm/°C at tt, because each of R3's four
       segments is a quarter of it.
     - low
     - lvs of the strip catches it. Carried in the pending row
       ``unbuilt:fault-r3-halved``.
   * - W9
     - A shared ground under Q1.
     - 10 Ω in Q1's emitter return moves VREF by +0.53 mV and the TC by
       +0.24 ppm/°C.
     - low
     - The block's layout gives Q1's emitters their own return to the
       cell's ground point (step 5).

The reviewer found sound a 1 % error of k (+0.85 mV on VREF at 27 °C, against
the sizing's 0.86, and +3.17 ppm/°C on the TC at ss_cold), the feed mirror's
own mismatch (0.33 mV at 125 °C over the same 120 draws), R1's trimmed
segment drawn 1 % off (under 0.01 mV) and the largest VCE of any npn13G2
(0.967 V in DC, 1.03 V in its start-up runs). It did not check the real
start-up circuit, any layout, self-heating, the sf and fs MOS corners or the
mismatch sigma at ss_cold and ff_hot.

Review of the band-gap schematic
================================

The schematic, its benches and the requirements (the locked specification,
the load and live rules, the start-up's requirement by effect and the
budgets) were given to a separate reviewer who had no part in them, to break
them with concrete failing cases: the start-up at the worst corner and ramp, a
mismatch tail, the VREF load and the trap. The review had not reported its
findings when this step was closed, so none are tabled here yet. This is a
listed miss.

What the reviewer's own decks had shown by then, from their logs, agrees with
the benches. Its rerun of the startup bench at ss_cold and ff_hot, at −40 and
125 °C, 3.0 and 3.6 V and both ramps, gave the same t_start_us and vce_peak as
``signoff run signoff/bandgap.toml`` at commit a72da5b (worst 17.38 µs and
1.400 V). Its trap decks at tt, ss_cold and ff_hot found the net current into
z positive everywhere from 0 V to 50 mV below the live point with the
start-up, and negative without it up to 1.10 V at 27 °C, 1.34 V at −40 °C
and 0.74 V at 125 °C, the traps that the start-up must clear.
