# Band-gap derivation of the notes

import math

BOLTZMANN = 1.380649e-23
ELEMENTARY_CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15

# Assumptions of the worked example (Band Gap References, equations 15, 16 and 20)
NOTES_VT = 0.026
NOTES_TEMP_K = 298.0
NOTES_DPHI_DT = -2e-3
NOTES_PHI1 = 0.7
NOTES_R1 = 2e3
NOTES_R1_TC = 2000e-6
NOTES_VZ = 1.3

# Base-current example of the notes (after equation 33)
NOTES_BETA_COLD = 50.0
NOTES_BETA_HOT = 100.0
NOTES_TEMP_COLD_K = 298.0
NOTES_TEMP_HOT_K = 398.0


class DerivationError(ValueError):
    pass


def _positive(**values):
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DerivationError(f"{name} must be a finite number, got {value!r}")
        if value <= 0:
            raise DerivationError(f"{name} must be positive, got {value!r}")


def _finite(**values):
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DerivationError(f"{name} must be a finite number, got {value!r}")


def _resistor_ratio(name, value):
    _positive(**{name: value})
    if value <= 1:
        raise DerivationError(f"{name} must be above 1 so that the log term is positive, got {value!r}")


def thermal_voltage(temp_k):
    """kT/q in volts at an absolute temperature."""
    _positive(temp_k=temp_k)
    return BOLTZMANN * temp_k / ELEMENTARY_CHARGE


# First-order core, equations 1 to 16

def zero_tc_r2_over_r3(dphi_dt, temp_k, vt, r2_over_r1):
    """R2/R3 that cancels dφ1/dT, equation 14."""
    _finite(dphi_dt=dphi_dt)
    _positive(temp_k=temp_k, vt=vt)
    _resistor_ratio("r2_over_r1", r2_over_r1)
    if dphi_dt >= 0:
        raise DerivationError(f"dphi_dt must be negative for a zero-TC solution, got {dphi_dt!r}")
    return -temp_k * dphi_dt / (vt * math.log(r2_over_r1))


def first_order_vz(phi1, r2_over_r3, vt, r2_over_r1):
    """VZ of the first-order core with β ignored, equation 11."""
    _positive(phi1=phi1, r2_over_r3=r2_over_r3, vt=vt)
    _resistor_ratio("r2_over_r1", r2_over_r1)
    return phi1 + r2_over_r3 * vt * math.log(r2_over_r1)


def first_order_vz_tc(dphi_dt, r2_over_r3, vt, temp_k, r2_over_r1):
    """dVZ/dT of the first-order core, equation 12, with kT/q proportional to T."""
    _finite(dphi_dt=dphi_dt)
    _positive(r2_over_r3=r2_over_r3, vt=vt, temp_k=temp_k)
    _resistor_ratio("r2_over_r1", r2_over_r1)
    return dphi_dt + r2_over_r3 * (vt / temp_k) * math.log(r2_over_r1)


# Corrections, equations 17 to 28

def r1_tc_corrected_dphi_dt(dphi_dt, vz, phi1, r1, r1_tc, vt):
    """dφ1/dT with the current change that R1's TC causes, equations 17 to 23."""
    _finite(dphi_dt=dphi_dt, r1_tc=r1_tc)
    _positive(r1=r1, vt=vt, phi1=phi1)
    if vz <= phi1:
        raise DerivationError(f"vz ({vz!r}) must be above phi1 ({phi1!r})")

    # equations 19 and 22
    current = (vz - phi1) / r1
    dcurrent_dt = -current * r1_tc
    return dphi_dt + (vt / current) * dcurrent_dt


def r1_current_slope(vz, phi1, r1, r1_tc):
    """∂I1/∂T from R1's TC with VZ − φ1 held, equation 19, in A/°C."""
    _finite(r1_tc=r1_tc)
    _positive(r1=r1)
    if vz <= phi1:
        raise DerivationError(f"vz ({vz!r}) must be above phi1 ({phi1!r})")
    return -(vz - phi1) / r1 * r1_tc


def offset_vz(phi1, r2_over_r3, vt, current_ratio, vos):
    """VZ with an offset VOS in the second junction, equation 28."""
    _positive(phi1=phi1, r2_over_r3=r2_over_r3, vt=vt)
    _resistor_ratio("current_ratio", current_ratio)
    _finite(vos=vos)
    return phi1 + r2_over_r3 * vt * math.log(current_ratio) - vos * r2_over_r3


def offset_tc(r2_over_r3, dvos_dt):
    """TC that a drifting offset adds to VZ, R2/R3 · ∂VOS/∂T (after equation 28)."""
    _positive(r2_over_r3=r2_over_r3)
    _finite(dvos_dt=dvos_dt)
    return r2_over_r3 * dvos_dt


# Base-current error, equations 29 to 33

def first_order_current_ratio(beta, r2_over_r1):
    """I1/I2 of the first-order core with base currents, equation 32."""
    _positive(beta=beta)
    _resistor_ratio("r2_over_r1", r2_over_r1)
    ratio = (beta * r2_over_r1 - 1) / (beta + 1)
    if ratio <= 1:
        raise DerivationError(f"beta {beta!r} is too low: I1/I2 = {ratio:.4g} leaves no positive ΔVBE")
    return ratio


def first_order_vz_beta(phi1, beta, r2_over_r3, vt, r2_over_r1):
    """VZ of the first-order core with base currents, equation 33."""
    _positive(phi1=phi1, r2_over_r3=r2_over_r3, vt=vt)
    ratio = first_order_current_ratio(beta, r2_over_r1)
    return phi1 + beta / (beta + 1) * r2_over_r3 * vt * math.log(ratio)


def beta_error(beta, r2_over_r3, vt, r2_over_r1):
    """VZ(β) − VZ(β → ∞) of the first-order core at one φ1, from equations 11 and 33."""
    return (first_order_vz_beta(1.0, beta, r2_over_r3, vt, r2_over_r1)
            - first_order_vz(1.0, r2_over_r3, vt, r2_over_r1))


def beta_error_tc(r2_over_r3, r2_over_r1, beta_cold, temp_cold_k, beta_hot, temp_hot_k, vt_cold,
                  scale_vt=True):
    """Equivalent TC of the base-current error between two (β, T) points, in V/°C.

    With scale_vt the kT/q of the log term grows with T from vt_cold at temp_cold_k.
    Without it kT/q stays at vt_cold, as in the worked example.
    """
    _positive(temp_cold_k=temp_cold_k, temp_hot_k=temp_hot_k, vt_cold=vt_cold)
    if temp_hot_k == temp_cold_k:
        raise DerivationError("the two temperatures of the β error must differ")
    vt_hot = vt_cold * temp_hot_k / temp_cold_k if scale_vt else vt_cold
    cold = beta_error(beta_cold, r2_over_r3, vt_cold, r2_over_r1)
    hot = beta_error(beta_hot, r2_over_r3, vt_hot, r2_over_r1)
    return (hot - cold) / (temp_hot_k - temp_cold_k)


# β-stabilized network, equations 34 to 41

def _network(r1, r2, r3, r4):
    _positive(r1=r1, r2=r2, r3=r3, r4=r4)
    if r2 <= r3:
        raise DerivationError(f"r2 ({r2!r}) must be above r3 ({r3!r})")


def stabilized_current_ratio(beta, r1, r2, r3, r4):
    """I1/I2 of the β-stabilized cell, equation 39 (first of that number)."""
    _positive(beta=beta)
    _network(r1, r2, r3, r4)
    return (beta / (beta + 1) * r2 / r1 + beta / (beta + 1) ** 2 * r4 / r1
            - r3 / r1 - 1 / (beta + 1))


def matched_current_ratio(beta, r1, r2, r3):
    """I1/I2 with R4 = R1 + R2, equation 41 (first of that number)."""
    _positive(beta=beta)
    _network(r1, r2, r3, r1 + r2)
    return (r2 - r3) / r1 - (r1 + r2) / ((beta + 1) ** 2 * r1)


def stabilized_vz(phi1, i2, beta, r2, r3, r4):
    """VZ of the β-stabilized cell from loop 2, equation 37."""
    _positive(phi1=phi1, i2=i2, beta=beta)
    _network(1.0, r2, r3, r4)
    return 2 * phi1 + i2 * (beta / (beta + 1) * r2 + beta / (beta + 1) ** 2 * r4 - r3)


def stabilized_vz_approx(phi1, beta, r1, r2, r3, vt):
    """VZ of the β-stabilized cell with R4 = R1 + R2, equation 41 (second of that number)."""
    _positive(phi1=phi1, beta=beta, vt=vt)
    _network(r1, r2, r3, r1 + r2)
    ratio = (r2 - r3) / r1
    if ratio <= 1:
        raise DerivationError(f"(R2 - R3)/R1 = {ratio:.4g} leaves no positive ΔVBE")
    return 2 * phi1 + (r2 + r1 / beta - r3) / r3 * vt * math.log(ratio)


def stabilized_zero_tc_vz(phi1, dphi_dt, temp_k):
    """VZ of the β-stabilized cell at zero TC with the R1/β term left out.

    Loop 2 holds two junctions, so the PTAT term must cancel 2 dφ1/dT, and
    VZ = 2 (φ1 − T dφ1/dT), the "about 2.6 V" of the notes.
    """
    _positive(phi1=phi1, temp_k=temp_k)
    _finite(dphi_dt=dphi_dt)
    if dphi_dt >= 0:
        raise DerivationError(f"dphi_dt must be negative for a zero-TC solution, got {dphi_dt!r}")
    return 2 * (phi1 - temp_k * dphi_dt)


def loop_sums(rho, current, resistance, beta):
    """Drops below the 2V_BG rail of the sheet "β-Stabilized Band Gap Reference", 2φ left out.

    The sheet's variables map to the cell as I1 = I, I2 = ρI, R1 = ρR, R2 = R and
    R4 = R1 + R2 = (1 + ρ)R.
    """
    _positive(rho=rho, current=current, resistance=resistance, beta=beta)
    drop = rho * current * resistance
    first = drop * (1 + rho / (beta + 1))
    second = beta / (beta + 1) * drop + (1 + rho) / (beta + 1) ** 2 * beta * drop
    return first, second


def loop_difference(rho, current, resistance, beta):
    """First loop minus second loop, ρIR(1 + ρ)/(β + 1)², as the sheet concludes."""
    _positive(rho=rho, current=current, resistance=resistance, beta=beta)
    return rho * current * resistance * (1 + rho) / (beta + 1) ** 2


def symbolic_loop_difference():
    """Return the sympy difference of the sheet's two loop sums minus its stated result.

    It simplifies to zero when the sheet's algebra holds.
    """
    import sympy

    rho, current, resistance, beta = sympy.symbols("rho I R beta", positive=True)
    drop = rho * current * resistance
    first = drop * (1 + rho / (beta + 1))
    second = beta / (beta + 1) * drop + (1 + rho) / (beta + 1) ** 2 * beta * drop
    stated = drop * (1 + rho) / (beta + 1) ** 2
    return sympy.simplify(first - second - stated)


def symbolic_matched_ratio():
    """Return the sympy difference of equation 39 with R4 = R1 + R2 and equation 41."""
    import sympy

    beta, r1, r2, r3 = sympy.symbols("beta R1 R2 R3", positive=True)
    r4 = r1 + r2
    full = beta / (beta + 1) * r2 / r1 + beta / (beta + 1) ** 2 * r4 / r1 - r3 / r1 - 1 / (beta + 1)
    matched = (r2 - r3) / r1 - (r1 + r2) / ((beta + 1) ** 2 * r1)
    return sympy.simplify(full - matched)


# Cells solved with every junction at its own current

def _junction(vt, current, saturation):
    if current <= 0:
        raise DerivationError(f"a junction current came out at {current!r} A; the cell has no live solution")
    return vt * math.log(current / saturation)


def _bisect(function, low, high, steps=200):
    """Root of a function that changes sign between low and high, by a fixed count of halvings."""
    f_low, f_high = function(low), function(high)
    if f_low == 0:
        return low
    if f_high == 0:
        return high
    if (f_low > 0) == (f_high > 0):
        raise DerivationError("the cell equations have no root in the searched range")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        f_middle = function(middle)
        if (f_middle > 0) == (f_low > 0):
            low, f_low = middle, f_middle
        else:
            high = middle
    return 0.5 * (low + high)


def _live_root(balance, area_ratio, count=400):
    """Largest I1/I2 at which loop 1 and loop 2 balance, searched on a grid of ΔVBE/VT."""
    grid = [math.exp(1e-4 * (1e5 ** (index / count))) / area_ratio for index in range(count + 1)]
    if balance(grid[-1]) <= 0:
        raise DerivationError("loop 1 never exceeds loop 2; the resistor values give no live solution")
    for lower, upper in zip(reversed(grid[:-1]), reversed(grid[1:])):
        if balance(lower) < 0:
            return _bisect(balance, lower, upper)
    raise DerivationError("loop 1 stays above loop 2; the resistor values give no live solution")


def solve_first_order_core(r1, r2, r3, beta, saturation, temp_k, area_ratio=1.0):
    """Operating point of the first-order core with ideal exponential junctions.

    Q1 is diode-connected at I1 (its emitter current), Q2 has area_ratio times
    Q1's area and emitter current I2, and Q3 runs at Q1's current with its base
    current returned from elsewhere, as equations 29 to 33 assume. saturation is
    the saturation current of Q1. Returns a dict with vz, phi1, i1, i2 and ratio.
    """
    _positive(r1=r1, r2=r2, r3=r3, beta=beta, saturation=saturation, area_ratio=area_ratio)
    vt = thermal_voltage(temp_k)
    alpha = beta / (beta + 1)

    # equation 32 and equation 34 with the area ratio
    ratio = (beta * r2 / r1 - 1) / (beta + 1)
    if ratio * area_ratio <= 1:
        raise DerivationError(f"I1/I2 = {ratio:.4g} at beta {beta!r} leaves no positive ΔVBE")
    i2 = vt * math.log(area_ratio * ratio) / r3
    i1 = ratio * i2

    # equation 29 with Q3 at Q1's VBE
    phi1 = _junction(vt, alpha * i1, saturation)
    vz = phi1 + alpha * i2 * r2
    return {"vz": vz, "phi1": phi1, "i1": i1, "i2": i2, "ratio": ratio}


def solve_stabilized_cell(r1, r2, r3, r4, beta, saturation, temp_k, area_ratio=1.0, junctions="own"):
    """Operating point of the β-stabilized cell with ideal exponential junctions.

    Q1 and Q5 are stacked diodes in loop 1, Q4 and Q3 form loop 2, Q2 and Q4
    have area_ratio times the area of Q1, Q5 and Q3, and Q3 runs at Q1's
    current with its base current returned from elsewhere. With
    junctions="own" every junction sits at its own current: Q5 carries the
    base current of Q2 as well as I1, and Q4 carries less than Q2 by its own
    base current. With junctions="notes" Q5 is taken at φ1 and Q4 at φ2, as
    equations 35 and 36 do. Returns a dict with vz, phi1, i1, i2 and ratio.
    """
    _positive(beta=beta, saturation=saturation, area_ratio=area_ratio)
    _network(r1, r2, r3, r4)
    if junctions not in ("own", "notes"):
        raise DerivationError(f"junctions must be 'own' or 'notes', got {junctions!r}")
    vt = thermal_voltage(temp_k)
    alpha = beta / (beta + 1)
    area = saturation * area_ratio

    def point(ratio):
        # equation 34
        i2 = vt * math.log(area_ratio * ratio) / r3
        i1 = ratio * i2
        phi1 = _junction(vt, alpha * i1, saturation)
        phi2 = _junction(vt, alpha * i2, area)
        base2 = i2 / (beta + 1)

        # loop 1 (equation 35) and loop 2 (equation 36)
        emitter4 = alpha * i2
        if junctions == "own":
            phi5 = _junction(vt, alpha * (i1 + base2), saturation)
            phi4 = _junction(vt, alpha * emitter4, area)
        else:
            phi5, phi4 = phi1, phi2
        first = phi5 + phi1 + (i1 + base2) * r1
        second = phi4 + phi1 + emitter4 * r2 + emitter4 / (beta + 1) * r4
        return first, second, phi1, i1, i2

    def balance(ratio):
        first, second, *_ = point(ratio)
        return first - second

    # bracket the live root from above, because a second root sits near ΔVBE = 0
    ratio = _live_root(balance, area_ratio)
    first, _, phi1, i1, i2 = point(ratio)
    return {"vz": first, "phi1": phi1, "i1": i1, "i2": i2, "ratio": ratio}
