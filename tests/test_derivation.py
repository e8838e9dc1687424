# Derivation of the notes

import math

import pytest

from cistern.bandgap import derivation as d

E = math.e


def test_worked_example():
    print("derivation: equations 15 and 16")
    ratio = d.zero_tc_r2_over_r3(d.NOTES_DPHI_DT, d.NOTES_TEMP_K, d.NOTES_VT, E)
    vz = d.first_order_vz(d.NOTES_PHI1, ratio, d.NOTES_VT, E)
    print(f"derivation: R2/R3 = {ratio:.4f}, VZ = {vz:.4f} V")
    assert ratio == pytest.approx(22.923, abs=0.001)
    assert vz == pytest.approx(1.296, abs=0.001)

    print("derivation: the zero-TC point has zero slope in equation 12")
    slope = d.first_order_vz_tc(d.NOTES_DPHI_DT, ratio, d.NOTES_VT, d.NOTES_TEMP_K, E)
    assert slope == pytest.approx(0, abs=1e-12)


def test_r1_tc_correction():
    print("derivation: equations 19 to 23")
    current = d.r1_current_slope(d.NOTES_VZ, d.NOTES_PHI1, d.NOTES_R1, d.NOTES_R1_TC)
    slope = d.r1_tc_corrected_dphi_dt(d.NOTES_DPHI_DT, d.NOTES_VZ, d.NOTES_PHI1, d.NOTES_R1,
                                      d.NOTES_R1_TC, d.NOTES_VT)
    print(f"derivation: dI1/dT = {current * 1e6:.3f} uA/C, dphi1/dT = {slope * 1e3:.4f} mV/C")
    assert current == pytest.approx(-0.6e-6, rel=1e-9)
    assert d.NOTES_VT / ((d.NOTES_VZ - d.NOTES_PHI1) / d.NOTES_R1) == pytest.approx(86.67, abs=0.01)
    assert slope == pytest.approx(-2.052e-3, abs=1e-7)

    print("derivation: a negative R1 TC moves the slope the other way")
    assert d.r1_tc_corrected_dphi_dt(-2e-3, 1.3, 0.7, 2e3, -2000e-6, 0.026) == pytest.approx(-1.948e-3)


def test_offset_term():
    print("derivation: equation 28")
    ratio = 22.923
    clean = d.offset_vz(0.7, ratio, 0.026, E, 0.0)
    shifted = d.offset_vz(0.7, ratio, 0.026, E, 1e-3)
    assert clean == pytest.approx(d.first_order_vz(0.7, ratio, 0.026, E))
    assert clean - shifted == pytest.approx(ratio * 1e-3)
    assert d.offset_tc(ratio, 2e-6) == pytest.approx(45.846e-6)


def test_beta_error_recomputed():
    print("derivation: equations 32 and 33 at the notes' beta values")
    ratio = d.zero_tc_r2_over_r3(d.NOTES_DPHI_DT, d.NOTES_TEMP_K, d.NOTES_VT, E)
    assert d.first_order_current_ratio(50, E) == pytest.approx((50 * E - 1) / 51)
    cold = d.beta_error(50, ratio, 0.026, E)
    print(f"derivation: VZ(50) - VZ(inf) = {cold * 1e3:.3f} mV at kT/q = 26 mV")
    assert cold == pytest.approx(-27.57e-3, abs=0.01e-3)

    scaled = d.beta_error_tc(ratio, E, d.NOTES_BETA_COLD, d.NOTES_TEMP_COLD_K, d.NOTES_BETA_HOT,
                             d.NOTES_TEMP_HOT_K, d.NOTES_VT, scale_vt=True)
    held = d.beta_error_tc(ratio, E, d.NOTES_BETA_COLD, d.NOTES_TEMP_COLD_K, d.NOTES_BETA_HOT,
                           d.NOTES_TEMP_HOT_K, d.NOTES_VT, scale_vt=False)
    print(f"derivation: beta error TC {scaled * 1e6:.1f} uV/C with kT/q scaled, {held * 1e6:.1f} uV/C held")
    assert scaled == pytest.approx(89.4e-6, abs=0.1e-6)
    assert held == pytest.approx(136.2e-6, abs=0.1e-6)

    print("derivation: beta rising with temperature gives a positive TC, falling a negative one")
    falling = d.beta_error_tc(ratio, E, 100, 298, 50, 398, 0.026, scale_vt=True)
    assert falling < 0 < scaled


def test_stabilized_network():
    print("derivation: equation 39 with R4 = R1 + R2 equals equation 41")
    r1, r2, r3 = 2e3, 5555.2, 118.58
    for beta in (50, 100, 1000):
        full = d.stabilized_current_ratio(beta, r1, r2, r3, r1 + r2)
        assert full == pytest.approx(d.matched_current_ratio(beta, r1, r2, r3), rel=1e-12)
    assert d.matched_current_ratio(1e9, r1, r2, r3) == pytest.approx((r2 - r3) / r1)

    print("derivation: the sheet's loop sums differ by rho I R (1 + rho)/(beta + 1)^2")
    for rho, beta in ((0.3679, 50), (2.0, 100), (1.0, 1000)):
        first, second = d.loop_sums(rho, 1e-4, 2e3, beta)
        assert first - second == pytest.approx(d.loop_difference(rho, 1e-4, 2e3, beta), rel=1e-9)
    assert d.symbolic_loop_difference() == 0
    assert d.symbolic_matched_ratio() == 0

    print("derivation: zero-TC VZ of the stabilized cell is about 2.6 V")
    vz = d.stabilized_zero_tc_vz(d.NOTES_PHI1, d.NOTES_DPHI_DT, d.NOTES_TEMP_K)
    assert vz == pytest.approx(2.592)
    approx = d.stabilized_vz_approx(0.7, 1e12, 2e3, 2e3 * E + 2e3 * E / 45.846, 2e3 * E / 45.846, 0.026)
    assert approx == pytest.approx(vz, abs=1e-3)


def test_solvers_match_closed_forms():
    print("derivation: the first-order solver agrees with equation 33")
    r1, r2 = 2e3, 2e3 * E
    r3 = r2 / 22.923
    point = d.solve_first_order_core(r1, r2, r3, 100, 1e-16, 298.15)
    vt = d.thermal_voltage(298.15)
    assert point["vz"] == pytest.approx(d.first_order_vz_beta(point["phi1"], 100, 22.923, vt, E), abs=1e-9)

    print("derivation: the stabilized solver with the notes' junctions agrees with equations 37 and 39")
    r3 = 2e3 * E / 45.846
    r2 = 2e3 * E + r3
    r4 = r1 + r2
    point = d.solve_stabilized_cell(r1, r2, r3, r4, 100, 1e-16, 298.15, junctions="notes")
    assert point["ratio"] == pytest.approx(d.stabilized_current_ratio(100, r1, r2, r3, r4), rel=1e-9)
    assert point["vz"] == pytest.approx(d.stabilized_vz(point["phi1"], point["i2"], 100, r2, r3, r4), abs=1e-9)

    print("derivation: own junctions move VZ by less than 1.5 mV at beta 50")
    own = d.solve_stabilized_cell(r1, r2, r3, r4, 50, 1e-16, 298.15)
    notes = d.solve_stabilized_cell(r1, r2, r3, r4, 50, 1e-16, 298.15, junctions="notes")
    assert 0 < notes["vz"] - own["vz"] < 1.5e-3


BAD_CALLS = {
    "beta zero": (lambda: d.first_order_current_ratio(0, E), "beta must be positive"),
    "beta negative": (lambda: d.stabilized_current_ratio(-1, 2e3, 5e3, 100, 7e3), "beta must be positive"),
    "beta too low for a ratio": (lambda: d.first_order_current_ratio(0.5, E), "too low"),
    "R2/R1 of one": (lambda: d.zero_tc_r2_over_r3(-2e-3, 298, 0.026, 1.0), "must be above 1"),
    "R2/R1 below one": (lambda: d.first_order_vz(0.7, 22.9, 0.026, 0.9), "must be above 1"),
    "negative R1": (lambda: d.matched_current_ratio(100, -2e3, 5e3, 100), "r1 must be positive"),
    "negative R3": (lambda: d.stabilized_vz(0.7, 1e-4, 100, 5e3, -100, 7e3), "r3 must be positive"),
    "negative R1 in the TC correction": (lambda: d.r1_tc_corrected_dphi_dt(-2e-3, 1.3, 0.7, -2e3, 2e-3, 0.026), "r1 must be positive"),
    "R3 above R2": (lambda: d.matched_current_ratio(100, 2e3, 100, 200), "must be above r3"),
    "positive phi slope": (lambda: d.zero_tc_r2_over_r3(2e-3, 298, 0.026, E), "must be negative"),
    "VZ below phi1": (lambda: d.r1_current_slope(0.6, 0.7, 2e3, 2e-3), "must be above phi1"),
    "not a number": (lambda: d.first_order_vz(float("nan"), 22.9, 0.026, E), "finite number"),
    "same temperatures": (lambda: d.beta_error_tc(22.9, E, 50, 298, 100, 298, 0.026), "must differ"),
    "unknown junction model": (lambda: d.solve_stabilized_cell(2e3, 5555, 118, 7555, 100, 1e-16, 298, junctions="ideal"), "junctions must be"),
    "no live solution": (lambda: d.solve_stabilized_cell(2e3, 1000, 900, 3000, 100, 1e-16, 298), "no live solution"),
}


@pytest.mark.parametrize("case", BAD_CALLS)
def test_bad_input(case):
    call, message = BAD_CALLS[case]
    print(f"derivation: refusing {case}")
    with pytest.raises(d.DerivationError, match=message):
        call()
