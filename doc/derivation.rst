==========================================
Band-gap derivation, model data and sizing
==========================================

The band-gap cell of cistern-ref follows the course notes Band Gap References
and their last sheet, "β-Stabilized Band Gap Reference". This guide shows you
how the notes' derivation is coded in ``cistern/bandgap/derivation.py``, how
each closed form was checked against a Gummel-Poon simulation, what the kit's
npn13G2 model gives for β and VBE, and how ``cistern/bandgap/sizing.py`` sizes
the cell from those data. Every figure names the command that made it. Run the
commands from the checkout with the package's virtual environment
(``.venv/bin/python``), after ``make install``.

The circuits of the notes
=========================

Figures 1 to 4 are missing from the copy of the notes, so the two cells were
rebuilt from the equations and loop sums. The study decks
``benches/study/first_order.sp`` and ``benches/study/stabilized.sp`` hold the
result.

The first-order core follows equations 3, 6, 8 and 9. Q1 is diode-connected
and fed from the rail z through R1. Q2 shares Q1's base, its emitter returns to
ground through R3, and its collector y is fed from z through R2. Q3 has its base
on y and its collector on z, so it closes the loop and holds z where Q2's
collector current equals the current in R2. Equation 6 assumes that VBE of Q3
equals φ1, and the notes leave Q3's base current out.

The β-stabilized cell follows equations 34 to 37 and the loop sums of the last
sheet. Q5 is diode-connected and stacked on Q1, so loop 1 holds two junctions
(equation 35). Loop 2 runs from z through R2 to node x, through Q4, whose base
returns to x through R4, down to y, and through Q2's junction to b0 (equation
36). The base current of Q4 flows in R4 and R2 and gives the term
β/(β+1)² R4. With R4 = R1 + R2 the β terms of the two loops cancel to first
order (equation 41).

In both decks Q3 is held at the rail and its base current is returned to y by
an ideal current-controlled source, as the notes assume. The rail is an ideal
source swept downwards from above the live point. These ideal elements belong to
the study only and never enter a signed-off cell.

The first-order core
====================

``derivation.py`` holds each equation as a plain function named by what it
computes, with its equation number in the docstring. Every function refuses a
bad input (β ≤ 0, R2/R1 ≤ 1, a negative resistance, a positive dφ/dT where a
zero-TC solution needs a negative one) with ``DerivationError``.

With the notes' own assumptions (dφ1/dT = −2 mV/°C, T = 298 K, kT/q = 0.026 V,
R2/R1 = e and φ1 = 0.7 V) you get the worked example:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Function
   * - R2/R3 for zero TC (equation 14)
     - 22.923
     - ``zero_tc_r2_over_r3``
   * - VZ (equation 11)
     - 1.296 V
     - ``first_order_vz``
   * - dφ1/dT with the TC of R1 (equations 17 to 23)
     - −2.052 mV/°C
     - ``r1_tc_corrected_dphi_dt``
   * - VZ with an offset VOS in the second junction (equation 28)
     - φ1 + (R2/R3)(kT/q) ln(I1/I2) − (R2/R3) VOS
     - ``offset_vz``, ``offset_tc``

The R1 correction uses the notes' R1 = 2 kΩ, a TC of 2000 ppm/°C and
VZ = 1.3 V. ``tests/test_derivation.py`` checks each figure to 0.001.

The base-current error
======================

Equations 29 to 33 add the base currents to the first-order core. The error is
VZ(β) − VZ(β → ∞) at the same φ1. With R2/R3 = 22.923 and R2/R1 = e it is
−27.57 mV at β = 50 and kT/q = 0.026 V (``beta_error``).

The notes quote an equivalent TC of about 68 µV/°C for β = 50 at 25 °C and
β = 100 at 125 °C. The recomputed figure depends on which parts of equation 33
are allowed to move with temperature, and none of the readings below gives 68.
``beta_error_tc`` computes the first two rows, and the other rows hold one part
of equation 33 fixed.

.. list-table::
   :header-rows: 1

   * - What moves from 25 to 125 °C
     - kT/q at 125 °C
     - Equivalent TC
   * - Equation 33 whole (β/(β+1) and the log term)
     - scaled with T (0.03473 V)
     - 89.4 µV/°C
   * - Equation 33 whole
     - held at 0.026 V
     - 136.2 µV/°C
   * - Only the prefactor β/(β+1), log term at ln e
     - held at 0.026 V
     - 57.9 µV/°C
   * - Only the prefactor
     - scaled with T
     - 38.1 µV/°C
   * - Only the log term, prefactor at 1
     - held at 0.026 V
     - 80.8 µV/°C
   * - Only the log term
     - scaled with T
     - 53.5 µV/°C

The project keeps the first row, 89.4 µV/°C, because kT/q of a real junction
does scale with T. The code is not tuned to the notes' figure. The table was
made with ``derivation.beta_error`` and the same formula with one part fixed,
and ``tests/test_derivation.py`` checks the first two rows to 0.1 µV/°C.

The β-stabilized network
========================

Equations 34 to 41 are coded as ``stabilized_current_ratio`` (equation 39),
``matched_current_ratio`` (equation 41, first form), ``stabilized_vz``
(equation 37) and ``stabilized_vz_approx`` (equation 41, second form). Note
that the numbers 38 to 41 are used twice in the original, so the code names the
form as well as the number.

``loop_sums`` codes the two loop sums of the last sheet with I1 = I, I2 = ρI,
R1 = ρR, R2 = R and R4 = (1 + ρ)R, and ``loop_difference`` the sheet's result
ρIR(1 + ρ)/(β + 1)². ``symbolic_loop_difference`` subtracts the two sums and
the stated result in sympy, which simplifies to zero, and
``symbolic_matched_ratio`` shows in the same way that equation 39 with
R4 = R1 + R2 equals equation 41. The zero-TC rail of the stabilized cell,
2(φ1 − T dφ1/dT), is 2.59 V with the notes' numbers, the "about 2.6 V" of the
sheet.

The Gummel-Poon study
=====================

``python -m cistern.bandgap.study`` runs both rebuilt cells with a plain
Gummel-Poon npn (IS = 1e-16 A, BR = 1) of fixed BF and ideal resistors, at BF
50, 100, 200, 1000 and 10000, at 25 °C. It compares each simulated VZ with two
solutions of the derivation: a solver that puts every junction at its own
current, and the closed form (equation 33, or equation 41 in its second form)
with the simulated φ1. At commit 053f3ad the command gave:

.. list-table::
   :header-rows: 1

   * - Cell
     - BF
     - VZ (V)
     - Against the solver
     - Against the closed form
     - I1/I2 against the closed form
   * - first-order
     - 50 / 100 / 1000
     - 1.297450 / 1.311870 / 1.325122
     - −0.5 µV
     - −0.2 µV
     - below 0.001 %
   * - stabilized
     - 50 / 100 / 1000
     - 2.693791 / 2.691705 / 2.689213
     - −0.9 µV
     - −2642 / −971 / −65 µV
     - −0.059 / −0.030 / −0.003 %

Every VZ agrees with the solver within 1 µV, and I1/I2 agrees with equations 32
and 41 well within 0.5 %. The second form of equation 41 drops terms of order
1/β, so it is 2.6 mV off at BF 50 and falls to 6.5 µV at BF 10000.

Fitting ΔVZ = a (1/β − 1/βr) + b (1/β² − 1/βr²) against BF 10000 gives
a = −1.490 V for the first-order core and a = +0.317 V for the stabilized cell,
so the 1/β term is 4.7 times smaller in the stabilized cell. It does not vanish,
so the stabilized cell does not move as 1/β². Equation 35 keeps the term
I2 R1/(β + 1), and the second form of equation 41 keeps R1/β. This is a listed
miss (a strict xfail in ``tests/test_study.py``), and a second one is that the
solver with the notes' own junctions (Q5 at φ1 and Q4 at φ2, equations 35 and
36) is 1.27 mV above the simulated VZ at BF 50, past the 1 mV limit.

The npn13G2 model
=================

``python -m cistern.bandgap.characterise`` runs the kit's npn13G2 (Nx = 1) at
the typ, bcs and wcs sections of the HBT corner library from −40 to 125 °C and
writes ``cistern/bandgap/npn13g2.csv``, a generated table of VBE, β and the
substrate leak at 3 nA to 3 µA per unit, in two bias modes (diode with
VCB = 0, and VCE = 1 V). It also writes ``cistern/bandgap/resistors.csv`` with
the sheet and end resistance of rhigh and rppd at 1 µm width, and
``cistern/bandgap/hvnmos.csv`` with the VGS of the cascode size of
sg13_hv_nmos (20/1 µm, 2 fingers) at 0.1 to 10 µA, VSB of 0.4 to 2.0 V and
VDS = 1 V, for mos_tt, mos_ss and mos_ff from −40 to 125 °C. The run takes
about 6 s, and a test regenerates the three tables and compares them byte for
byte with the committed ones. A second test compares the VGS table at a point
off its grid (2.2 µA, VSB 1.05 V, 27 °C, mos_tt) with a run that forces the
drain current through a loop on the gate: 0.86203 V against 0.86199 V.

β falls with temperature in this SiGe model. In diode mode at 27 °C the
committed table, which the command writes again byte for byte at commit
053f3ad, gives:

.. list-table::
   :header-rows: 1

   * - Section
     - β at 100 nA
     - β at 1 µA
     - dVBE/dT at 100 nA
     - dVBE/dT at 1 µA
     - β at 1 µA, −40 / 125 °C
   * - hbt_typ
     - 590.7
     - 678.3
     - −1.620 mV/°C
     - −1.407 mV/°C
     - 1213 / 433
   * - hbt_bcs
     - 1052
     - 1243
     - −1.641 mV/°C
     - −1.428 mV/°C
     - 2220 / 795
   * - hbt_wcs
     - 340.9
     - 385.4
     - −1.592 mV/°C
     - −1.379 mV/°C
     - 691 / 245

Each unit also leaks from its collector into the substrate: 0.0026 pA at
27 °C, 1.7 pA at 85 °C and 84.8 pA at 125 °C, the same in all three sections
and nearly the same at every bias. The collector current of the table counts
this leak, which never reaches the emitter. A test compares the table's leak
at 125 °C with a cut-off unit simulated on its own, within 5 %.

The resistors at 27 °C and res_typ are rhigh 1478.26 Ω/sq with 80 Ω at each
end and −2300 ppm/°C, and rppd 256.92 Ω/sq with 35 Ω at each end, +170 ppm/°C
in the body and −950 ppm/°C in the ends. The bcs and wcs sheets are 0.75 and
1.25 times typ.

Sizing the β-stabilized core
============================

``python -m cistern.bandgap.sizing --jobs 8`` sizes the core from the
characterisation tables and writes the design file
``cells/bandgap_design.toml``, which the schematic generators and the layout
read. The file is generated and says so in its first line. Every figure of
this section comes from that command at commit 1aeddae, which committed the
file it wrote. ``--jobs`` sets how many variants are sized at once, one
process each, and leaves the result unchanged.

The cell is the one of the architecture: Q1 and Q5 diode-connected in loop 1,
Q2, Q4 and Q3 in loop 2 with R4 = R1 + R2, a replica Q2r with R3r on b0 whose
collector current sets the feed k × IC(Q2r) into z, the cascodes MN1 and MN2
(sg13_hv_nmos, 20/1 µm, 2 fingers) with MN1's gate on a tap t of R2, and a
divider from z to VREF. The sizing solves equations 34 to 37 with the model's
own β(T) and VBE(T, I) per unit, and adds what the notes leave out:

* the base currents of Q2 and Q2r on b0 and of Q3 on y,
* the VBE of Q3 at the current the feed leaves it, and the current densities
  of Q4 and Q3,
* the end resistance of every strip segment, a trimmed last segment of R1 and
  R4, and the resistor TC,
* the collector-substrate leak of every unit, which the collector current
  counts and the emitter does not carry,
* MN1's VGS at Q3's current with its own source as VSB, from the
  sg13_hv_nmos table, so that Q3's VCE is the tap voltage less that VGS.

For each choice of currents and unit counts and for each core material, the
sizing sets the unit segment so that R3 is four segments, sets R3r for the
replica density, balances R2 against loop 2 and places the tap about 0.5 V
above x. It then scans R1 and refines it by a golden-section search for the
least worst-case box TC over the three corners. The divider is rhigh, 1 × 10 µm
segments, 200 in all (2000 µm², finding R3 of the design review), split for a
VREF of 1.225 V. The feed ratio k is rounded up, so that Q3 carries at least
its 3 µA at 27 °C and tt.

Budgets
-------

A design is acceptable when it meets every budget below at the three corners
of the specification, each figure taken over −40 to 125 °C. A design that
lacks a figure (no MOS table, no estimate at one temperature) is refused.

.. list-table::
   :header-rows: 1

   * - Budget
     - Limit
     - Why
   * - Box TC
     - at most 50 ppm/°C
     - row tc
   * - Largest supply current, (k + 1) × IC(Q2r)
     - at most 40 µA
     - row idd, at ff_hot and 3.6 V
   * - Headroom, 3.0 V less the largest VZ
     - at least 0.43 V
     - the drawn mirror holds k within 1 % down to 0.43 V of VSD at the replica's largest current (row mirror_headroom)
   * - Impedance at z, 1.65 VT / IQ3
     - at most 15.2 kΩ
     - row mirror_rout holds the mirror at 180 times this
   * - Q3's VCE
     - 0.4 to 1.5 V
     - the model card's range and row vce_dc
   * - VREF sigma at −40, 27 and 125 °C
     - at most 7 mV at each
     - rows vref_sigma, vref_sigma_cold and vref_sigma_hot (10 mV)

The VREF sigma is estimated at each of the three temperatures from the kit's
mismatch models, without a Monte Carlo run. Every npn13G2 instance draws its
area with a 10 % sigma, so a device of n units moves by 0.1/√n, and every
resistor moves by its R3 CMC terms (smm_rsh over √(W L), smm_w over √L and
smm_l over √W for each segment). Each sensitivity is a central difference of
the cell solved at tt and that temperature. The HBT parts follow absolute
temperature, because ΔVBE and its sensitivity to a unit's area both scale with
VT: at 125 °C they are 1.35 times the 27 °C figures, and at −40 °C 0.77 times.
The resistor parts barely move. The largest of the three estimates is held to
the 7 mV budget, and for every design compared here it is the one at 125 °C.

The run at commit 1aeddae held the headroom to 0.29 V, the mirror's figure at
the earlier design's replica currents. The mirror bench then gave 0.43 V at the
new design's largest replica current, and the budget now holds that. The sizing
run prints VZ at 27 °C of 1.988 to 2.087 V for every design and corner
compared, far under the 2.57 V that 0.43 V allows, so no verdict changes.

Of the acceptable designs the sizing keeps the one with the least core area,
counted as the body area of R1 to R4 and R3r plus the npn units on the array's
5.8 × 6.21 µm placement pitch, and it prints the choice with the runners-up.

Compared designs
----------------

The sizing compares the architecture's starting point with more units in Q1,
Q5 and Q2 at N = 8, a larger N, a larger current ratio ρ = I1/I2, and mixes of
the three, each in rppd and in rhigh.

.. list-table:: Compared designs, rppd cores (worst corner)
   :header-rows: 1

   * - Variant
     - Box TC (ppm/°C)
     - Supply at ff_hot (µA)
     - Largest z (kΩ)
     - VREF sigma at −40 / 27 / 125 °C (mV)
     - Core area (µm²)
     - Verdict
   * - i1_9u_i2_2u: I1 = 9 µA, I2 = 2 µA (ρ = 4.5), 16/16/128
     - 37.65
     - 22.62
     - 13.19
     - 3.82 / 4.88 / 6.54
     - 11567
     - chosen
   * - i1_6u_i2_2u: I1 = 6 µA, I2 = 2 µA (ρ = 3)
     - 33.19
     - 19.38
     - 13.58
     - 3.98 / 5.09 / 6.80
     - 11709
     - runner-up
   * - start: I1 = I2 = 3 µA, 16/16/128
     - 29.06
     - 15.32
     - 14.92
     - 5.37 / 6.92 / 9.27
     - 11727
     - sigma at 125 °C
   * - units20_i1_6u: 20/20/160, I1 = 6 µA
     - 27.34
     - 20.65
     - 16.26
     - 4.03 / 5.14 / 6.85
     - 12000
     - z at ss_cold
   * - i1_9u: I1 = 9 µA (ρ = 3)
     - 26.72
     - 24.42
     - 12.61
     - 4.14 / 5.30 / 7.09
     - 10336
     - sigma at 125 °C
   * - units24_i1_6u: 24/24/192, I1 = 6 µA
     - 30.22
     - 19.81
     - 15.35
     - 3.75 / 4.77 / 6.35
     - 13674
     - z at ss_cold
   * - n16_i1_4u_i2_2u: 16/16/256, ρ = 2
     - 38.65
     - 16.14
     - 15.13
     - 3.58 / 4.56 / 6.08
     - 16715
     - runner-up
   * - units32: 32/32/256
     - 35.62
     - 14.90
     - 14.96
     - 3.98 / 5.08 / 6.77
     - 18053
     - runner-up
   * - units24, n16, ratio2, i1_6u
     - 26 to 40
     - 12 to 21
     - 15.0 to 16.4
     - 7.33 to 7.87 at 125 °C
     - 10468 to 16565
     - sigma at 125 °C (and z for three)

Every rhigh core misses the sigma budget at 125 °C (9.07 to 13.68 mV), because
rhigh's 5 %·µm sheet mismatch on short 1 µm segments moves R3 far more than
rppd does. Every rhigh core also misses the z
budget at ss_cold (18.4 to 22.6 kΩ), and i1_9u in rhigh draws 41.1 µA at
ff_hot. The design file lists every variant with what it misses.

The chosen design wins because a larger current ratio is the cheapest way to a
larger ΔVBE. Q1's part dominates the sigma (5.79 of 6.54 mV at 125 °C), and it
falls as 1/ln(N ρ) for the same units, so ρ = 4.5 with N = 8 gives
VT ln 36 = 92.8 mV at 27 °C against 53.8 mV at the start, while the npn array
keeps its 200 units and R1 shrinks with the larger I1. More units reach the
same sigma only by adding 36 µm² per unit: units32 needs 6486 µm² more. The
runner-up at ρ = 3 is only 142 µm² larger and meets the budget with 0.20 mV to
spare, against 0.46 mV for the chosen design.

Note three costs of the larger ρ. The supply current rises from 15.3 to
22.6 µA at ff_hot (limit 40 µA). The box TC at ss_cold rises from 25.9 to
37.7 ppm/°C (limit 50). And Q2's emitter is lifted by the larger ΔVBE
(125 mV at 125 °C), so its VCE, one VBE of Q3 less ΔVBE, falls to 0.34 to
0.36 V at 125 °C, against 0.39 to 0.41 V at the start. Q2's base-collector
junction stays within 30 mV of zero bias there, so Q2 is in forward operation,
but the model card's fitted range starts at 0.4 V of VCE. The sizing prints
this figure (vce2_min_v in the design file) and does not hold it to a budget.

The chosen design
-----------------

.. list-table::
   :header-rows: 1

   * - Part
     - Value
   * - Currents at 27 °C and tt (starting point)
     - I1 = 9 µA, I2 = 2 µA, Q3 3 µA, Q2r at a quarter of Q1's density
   * - npn13G2 units (Nx = 1)
     - Q1 16, Q5 16, Q2 128, Q4 16, Q3 16, Q2r 8, 200 units, 7204 µm² on the array's pitch
   * - Unit segment, core (rppd)
     - 1 × 45.875 µm, 11.86 kΩ at 27 °C and tt
   * - R1
     - 8 segments and a 2.475 µm trim, 95.55 kΩ
   * - R2
     - 36 segments, 426.8 kΩ, tap t 21 segments from x
   * - R3
     - 4 segments, 47.42 kΩ (R1/R3 = 2.0149)
   * - R4
     - 44 segments and a 2.475 µm trim, 522.4 kΩ (R1 + R2)
   * - R3r
     - 3 segments, 35.57 kΩ
   * - Divider (rhigh, 1 × 10 µm)
     - 82 segments from z to VREF, 118 from VREF to ground, 2.99 MΩ
   * - Feed ratio k
     - 14
   * - Cascodes MN1 and MN2
     - sg13_hv_nmos, w = 20 µm, l = 1 µm, 2 fingers
   * - Core area
     - 4363 µm² of resistor body and 7204 µm² of npn units, 11567 µm²

The replica carries 1.02 µA at 27 °C and tt (0.72 µA at ss_cold and −40 °C,
1.51 µA at ff_hot and 125 °C), inside the architecture's range of 1 to 3 µA
at 27 °C.

Predicted figures
-----------------

.. list-table:: Sizing's prediction, −40 to 125 °C
   :header-rows: 1

   * - Corner
     - VZ at 27 °C
     - VREF at 27 °C
     - Box TC
     - Largest supply current
     - Least Q3 current (largest z)
     - Q3 VCE
     - Least Q2 VCE
   * - tt (3.3 V)
     - 2.0726 V
     - 1.2228 V
     - 11.69 ppm/°C
     - 20.39 µA
     - 2.709 µA (12.24 kΩ)
     - 0.820 to 0.920 V
     - 0.353 V
   * - ss_cold (3.0 V)
     - 2.0866 V
     - 1.2311 V
     - 37.65 ppm/°C
     - 18.55 µA
     - 2.512 µA (13.19 kΩ)
     - 0.799 to 0.886 V
     - 0.360 V
   * - ff_hot (3.6 V)
     - 2.0632 V
     - 1.2173 V
     - 23.33 ppm/°C
     - 22.62 µA
     - 2.892 µA (11.46 kΩ)
     - 0.849 to 0.958 V
     - 0.348 V
   * - hbt_bcs with res_wcs
     - 2.0549 V
     - 1.2124 V
     - 36.23 ppm/°C
     - 18.56 µA
     - 2.535 µA (13.08 kΩ)
     - 0.804 to 0.911 V
     - 0.342 V

The largest VZ is 2.0948 V (ss_cold, 125 °C), which leaves 0.905 V of the
3.0 V supply for the feed. The supply current is (k + 1) times the replica
current, the whole of what the core, its feed and the divider draw. It does
not yet hold the start-up circuit.

.. list-table:: VREF sigma from the kit's mismatch terms, tt (mV)
   :header-rows: 1

   * - Temperature
     - Total
     - Q1
     - Q2
     - Q2r
     - Q4, Q3
     - R3
     - Divider (upper, lower)
     - 1 % of k
   * - −40 °C
     - 3.82
     - 3.28
     - 0.94
     - 0.96
     - 0.38, 0.38
     - 0.50
     - 0.91, 0.76
     - 0.65
   * - 27 °C
     - 4.88
     - 4.28
     - 1.23
     - 1.28
     - 0.49, 0.49
     - 0.65
     - 0.91, 0.77
     - 0.86
   * - 125 °C
     - 6.54
     - 5.79
     - 1.68
     - 1.79
     - 0.64, 0.65
     - 0.87
     - 0.91, 0.77
     - 1.20

The feed mirror's own mismatch is not in the total. Its row mirror_k_sigma
holds the sigma of k to 0.833 %, which adds at most 1.0 mV in quadrature at
125 °C and would bring the estimate to 6.61 mV.

At the design's own unit currents at 27 °C and tt, Q1 runs at 508 nA per unit
with β 654 (1162 at −40 °C, 421 at 125 °C), VBE 0.6474 V and dVBE/dT
−1.470 mV/°C, and Q2 runs at 15.3 nA per unit with β 500, VBE 0.5547 V and
dVBE/dT −1.794 mV/°C. The sizing run prints the same line for every device and
corner.

Checking the sizing on the kit's models
=======================================

``python -m cistern.bandgap.core_bench`` builds the sized core as a netlist of
the kit's own devices, every npn unit and every resistor segment its own
instance, and runs an operating point at every 5 °C from −40 to 125 °C and at
27 °C, at each corner with its supply. It reads the design file, so it checks
the same netlist that the sizing solved. Two ideal elements stand in for parts
that are not built yet, for this study only: an ngspice current-controlled
source copies k times the replica's collector current into z in place of the
HV PMOS mirror, and a current into z that fades out above 1.7 V (below 10 fA at
the live point) stands in for the start-up circuit. The HV PMOS mirror and the
start-up circuit replace them when the block's schematic is built. The npn
self-heating is turned off (``selft=0``), because with the thermal node the
operating point diverges at some temperatures. A test shows that this moves
VREF by 21 µV at tt and 27 °C (``tests/test_core_bench.py``).

The crossing of the HBT's fast section with the resistors' slow one
(hbt_bcs with res_wcs, mos_tt at 3.3 V) runs as a fourth corner. Every corner
prints the least VCE of each HBT over the sweep. Each corner was run on its
own with ``python -m cistern.bandgap.core_bench --corner CORNER`` at commit
d5a9606, which gave, with the sizing's prediction in parentheses:

.. list-table:: Kit check, −40 to 125 °C
   :header-rows: 1

   * - Corner
     - VREF at 27 °C
     - Box TC (row: below 50 ppm/°C)
     - Largest supply current (row: below 40 µA)
     - Least Q3 current
     - Q3 VCE (budget 0.4 to 1.5 V)
     - Least tap above x
   * - tt (3.3 V)
     - 1.2228 V (1.2228)
     - 11.15 ppm/°C (11.69)
     - 20.38 µA (20.39)
     - 2.707 µA (2.709)
     - 0.824 to 0.921 V (0.820 to 0.920)
     - 0.374 V
   * - ss_cold (3.0 V)
     - 1.2311 V (1.2311)
     - 37.08 ppm/°C (37.65)
     - 18.54 µA (18.55)
     - 2.511 µA (2.512)
     - 0.803 to 0.888 V (0.799 to 0.886)
     - 0.374 V
   * - ff_hot (3.6 V)
     - 1.2173 V (1.2173)
     - 23.23 ppm/°C (23.33)
     - 22.62 µA (22.62)
     - 2.892 µA (2.892)
     - 0.853 to 0.958 V (0.849 to 0.958)
     - 0.374 V
   * - hbt_bcs with res_wcs (3.3 V)
     - 1.2124 V (1.2124)
     - 36.14 ppm/°C (36.23)
     - 18.55 µA (18.56)
     - 2.534 µA (2.535)
     - 0.808 to 0.912 V (0.804 to 0.911)
     - 0.374 V

.. list-table:: Least VCE of every HBT over −40 to 125 °C, all at 125 °C (V)
   :header-rows: 1

   * - Corner
     - Q1, Q5
     - Q2
     - Q4
     - Q3
     - Q2r
   * - tt
     - 0.508
     - 0.353
     - 0.461
     - 0.824
     - 0.833
   * - ss_cold
     - 0.516
     - 0.360
     - 0.471
     - 0.803
     - 0.810
   * - ff_hot
     - 0.504
     - 0.348
     - 0.455
     - 0.853
     - 0.863
   * - hbt_bcs with res_wcs
     - 0.497
     - 0.342
     - 0.448
     - 0.808
     - 0.817

VREF at tt lies inside the row's 1.15 to 1.30 V, and every figure meets its
row and the sizing's budgets. Q3's least current lies below its 3 µA at 27 °C
because the feed is PTAT. Q2's VCE is below the 0.4 V where the model card's
range starts at 125 °C at every corner, as the sizing predicts to the
millivolt. Q1, Q5 and Q4 sit with their collector on their base or near it,
so their VCE is their VBE. ``tests/test_core_bench.py`` repeats the point at
27 °C at tt and at the crossing and compares VZ, VREF, the replica current and
Q3's current with the sizing (2 mV, 1.5 mV, 1 % and 2 %).

Points that fail one set of solver options are run again with the next set
(nine of the 140 points here), and ngspice's own transient fallback for the
operating point is cut to 1 µs of simulated time. With its default of 10 µs
one Monte Carlo sample at 125 °C stayed in that fallback for more than
15 minutes, and once cut it converged with the fifth set, to the VREF that
the same deck gives without its nodeset within 2 µV.

The Monte Carlo of the kit check
--------------------------------

``python -m cistern.bandgap.core_bench --monte-carlo 300 --temp T --seed 13 --jobs J``
runs 300 samples of the same netlist at tt on the kit's mismatch sections
(hbt_typ_mismatch, res_typ_mismatch and mos_tt_mismatch). Every npn13G2 unit
and every resistor segment is its own instance and draws its own mismatch,
and each sample writes the drawn area of every npn13G2 instance, so the run
fails when two instances share a draw. Sample i draws with the ngspice seed
13 × 100000 + i + 1, set by ``.options seed`` in its own deck, so that a
run can be repeated exactly. A dead or failed sample fails the run. The feed
is the ideal copy, so the mirror's own mismatch is left out here as it is in
the estimate.

.. list-table:: Samples at tt, seed 13
   :header-rows: 1

   * - Temperature
     - Commit
     - Samples
     - Mean VREF
     - Sigma of VREF
     - Sizing's estimate
     - Ratio
   * - 27 °C
     - d5a9606
     - 300
     - 1.22269 V
     - 4.930 mV
     - 4.883 mV
     - 1.010
   * - 125 °C
     - ab2479a
     - 224 of 300
     - 1.22322 V
     - 6.639 mV
     - 6.536 mV
     - 1.016

The 27 °C run lies within 15 % of the estimate, as the run requires, and a
first run at commit 053f3ad, before the fallback was cut, gave every sample's
VREF again to the microvolt. The 125 °C run did not finish. At 125 °C some
samples spend 10 to 30 minutes in ngspice's gmin stepping from the nominal
nodeset before a later set of solver options converges, so the run was
stopped with 224 of its 300 samples done, and the table gives the sigma of
those, which the command itself did not print. Commit ab2479a runs the same
code as d5a9606, and the 133 samples that an earlier, stopped run at d5a9606
had finished came out identical. This is a listed miss: the 300-sample figure
at 125 °C is still to be made. A sigma from 300 samples is itself uncertain by
about 4 %, from 224 by about 5 % and from 40 by about 11 %, so the 224 samples
agree with the estimate within their own uncertainty.

A shortcut that solved each sample first from no nodeset was tried and
dropped (commit ab2479a). It was fast at 125 °C, but at 27 °C two of 300
samples landed on false operating points inside the live window of 1.10 to
1.35 V (VREF 1.324 and 1.178 V, where the nodeset gives 1.227 and 1.221 V).
A live window alone therefore cannot tell a false point, which the block's
own benches must keep in mind.

Open points
===========

* The kit check's feed and start-up are ideal. The feed's gain error moves
  VREF by 0.86 mV per percent of k at 27 °C and 1.20 mV at 125 °C, so the HV
  PMOS mirror must hold its ratio of 14 well under 1 %. Its row
  mirror_k_sigma holds 0.833 %.
* Q2 runs below the model card's 0.4 V of VCE at 125 °C (0.342 to 0.360 V).
  The block's own benches must show how much VREF and the TC move when Q2's
  collector is held higher.
* The sizing holds the box TC at the nominal corners only. With mismatch the
  TC at ss_cold exceeds 50 ppm/°C on about one die in six, and hbt_wcs with
  res_bcs sits at 46.8 ppm/°C nominal (design review, W1 and W2).
* The 300-sample Monte Carlo at 125 °C is still to be finished.
* The npn13G2 model of the kit depends on Nx only, so le and we of the drawn
  units do not change the simulated figures.
