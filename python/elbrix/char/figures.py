"""Raw ngspice measures (SI units) to the Liberty figures, in the library's units:
time ns, capacitance pF, leakage nW, energy pJ (= capacitive_load_unit pF x voltage_unit V^2).

Signs: ngspice's i(vsource) is the current from the source's + node through it, so a supply
that delivers current reads negative.
"""

from __future__ import annotations

from .errors import CharError

# Below this the operating point's supply current is rounding, not leakage: a tie cell's devices
# have no voltage across channel or junction and read about 1e-17 A of either sign, while the
# least leaking state of elINV_1 draws 1.8 pA. Such a state is written as 0.
LEAKAGE_FLOOR_A = 1e-15


def leakage_nw(currents_a: dict[str, float], vdd: float) -> float:
    """Power drawn from the vdd supplies (VPWR, VPB) in a DC state."""
    drawn = sum(-current for current in currents_a.values())
    if abs(drawn) < LEAKAGE_FLOOR_A:
        return 0.0
    return drawn * vdd * 1e9


def pin_capacitance_pf(charge_c: float, input_edge: str, vdd: float, where: str) -> float:
    """Charge the ramp source delivers over its swing, over the swing (C = Q / V)."""
    delivered = -charge_c if input_edge == "rise" else charge_c
    capacitance = delivered / vdd * 1e12
    if capacitance <= 0:
        raise CharError(f"{where}: input charge {charge_c:.4g} C on a {input_edge} gives no capacitance")
    return capacitance


def internal_energy_pj(supply_charge_c: dict[str, float], vdd: float, output_edge: str,
                       load_pf: float, v_start: float, v_end: float, window_s: float,
                       input_mid_s: float, leak_before_nw: float, leak_after_nw: float) -> float:
    """Energy from the supplies over the window, less the load's share where they charge it
    (C * vdd * its swing, on a rising output) and less leakage (the state before the input's
    50 % point, then the state after it)."""
    from_supplies = sum(-q for q in supply_charge_c.values()) * vdd
    to_load = load_pf * 1e-12 * vdd * (v_end - v_start) if output_edge == "rise" else 0.0
    leakage = (leak_before_nw * input_mid_s + leak_after_nw * (window_s - input_mid_s)) * 1e-9
    return (from_supplies - to_load - leakage) * 1e12
