#!/usr/bin/env python3
# ----------------------------------------------------------------------
# ldo_size.py  gm/ID sizing of the gr_ldo regulator
# ----------------------------------------------------------------------
"""Size gr_ldo from the tt gm/ID tables and estimate its loop.

The widths printed here are the ones typed into cells/gr_ldo.spice,
rounded.  The pole estimates are first-order and only guide the sizing;
benches/ldo_loop.sp measures the real phase margin at every corner.
"""

import csv
import math
import pathlib

TABLES = pathlib.Path(__file__).resolve().parent / "tables"
TABLE_VDS = 0.6

# operating targets
VREF = 1.0
VREG = 1.4
BETA = 5 / 7
VDD_NOMINAL = 1.8
VDD_LOW = 1.62
I_BIAS = 10e-6
TAIL_UNITS = 3
I_DIVIDER = 10e-6
I_LOAD_MAX = 50e-6
C_LINE = 40e-12

# device choices
L_UNIT, GMID_UNIT = 1.0, 16.0
L_INPUT, GMID_INPUT = 0.5, 19.0
L_PMOS = 0.15

# pass device headroom at ss, 1.62 V, 0 C
# The gate must stay above the tail node plus the saturation voltage of
# the input device (about 0.55 V there), and the PMOS threshold is about
# 0.10 V higher at ss and 0 C than at tt, from a DC sweep of the device.
GO_MIN = 0.55
VTH_SHIFT_SS_COLD = 0.10
VSD_HEADROOM = VDD_LOW - VREG
PASS_MARGIN = 1.2

# wiring and drain capacitance of the OTA output, mirror and fb nodes
C_OTA_DRAIN = 10e-15
C_MIRROR_DRAIN = 8e-15
C_FB_WIRE = 3e-15
GRID = 0.5

# MOS decoupling, measured on one nfet_01v8 with its gate at 1.4 V
CAP_DENSITY = 7.8e-15
CAP_W, CAP_L, CAP_COUNT = 50.0, 10.0, 10


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

def load(polarity):
    path = TABLES / f"gmid_{polarity}fet_01v8.csv"
    rows = {}
    with path.open() as handle:
        lines = (line for line in handle if not line.startswith("#"))
        for row in csv.DictReader(lines):
            length = round(float(row["l_um"]), 2)
            rows.setdefault(length, []).append(
                (float(row["vgs_v"]), float(row["id_per_w_a_um"]), float(row["gm_id_per_v"]),
                 float(row["gm_gds"]), float(row["ft_ghz"])))
    return rows


def at_vgs(table, length, vgs):
    """Density, gm/ID, gm/gds and fT at one Vgs, log-interpolated in current."""
    rows = table[length]
    for low, high in zip(rows, rows[1:]):
        if low[0] <= vgs <= high[0]:
            share = (vgs - low[0]) / (high[0] - low[0])
            density = math.exp(math.log(low[1]) + share * (math.log(high[1]) - math.log(low[1])))
            rest = [a + share * (b - a) for a, b in zip(low[2:], high[2:])]
            return (density, *rest)
    raise ValueError(f"Vgs {vgs} V outside the L = {length} um table")


def at_gmid(table, length, gm_id):
    """Vgs and density where gm/ID falls to gm_id above threshold."""
    rows = table[length]
    peak = max(range(len(rows)), key=lambda k: rows[k][2])
    for low, high in zip(rows[peak:], rows[peak + 1:]):
        if high[2] <= gm_id <= low[2]:
            share = (low[2] - gm_id) / (low[2] - high[2])
            vgs = low[0] + share * (high[0] - low[0])
            return vgs, at_vgs(table, length, vgs)
    raise ValueError(f"gm/ID {gm_id} not reached at L = {length} um")


def at_density(table, length, density, vds):
    """Vgs for a current density at drain voltage vds, by bisection."""
    low, high = table[length][0][0], table[length][-1][0]
    for _ in range(60):
        vgs = 0.5 * (low + high)
        if drain_density(table, length, vgs, vds) < density:
            low = vgs
        else:
            high = vgs
    return vgs


def drain_density(table, length, vgs, vds):
    """Table density moved from TABLE_VDS to vds through the output conductance."""
    density, gm_id, gm_gds, _ = at_vgs(table, length, vgs)
    return density * (1 + (vds - TABLE_VDS) * gm_id / gm_gds)


# ----------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------

def rounded(width):
    return max(GRID, GRID * round(width / GRID))


def main():
    nfet, pfet = load("n"), load("p")
    i_tail = TAIL_UNITS * I_BIAS
    i_side = i_tail / 2
    i_pass_max = I_LOAD_MAX + I_DIVIDER
    i_balance = math.sqrt(I_DIVIDER * i_pass_max)

    # bias and tail units
    vgs_unit, (density_unit, *_) = at_gmid(nfet, L_UNIT, GMID_UNIT)
    w_unit = rounded(I_BIAS / density_unit)

    # input pair
    vgs_input, (density_input, gmid_input, gmgds_input, ft_input) = at_gmid(nfet, L_INPUT, GMID_INPUT)
    w_input = rounded(i_side / density_input)
    gm_input = gmid_input * i_side
    c_input = gm_input / (2 * math.pi * ft_input * 1e9)

    # pass device, full load at the low rail
    vsg_pass_tt = VDD_LOW - GO_MIN - VTH_SHIFT_SS_COLD
    w_pass_min = i_pass_max / drain_density(pfet, L_PMOS, vsg_pass_tt, VSD_HEADROOM)
    w_pass = rounded(PASS_MARGIN * w_pass_min)

    # mirror, Vsg equal to the pass gate at the balance current
    # That cancels the systematic offset of the OTA at mid load.
    vsd_pass_tt = VDD_NOMINAL - VREG
    vsg_balance = at_density(pfet, L_PMOS, i_balance / w_pass, vsd_pass_tt)
    w_mirror = rounded(i_side / drain_density(pfet, L_PMOS, vsg_balance, vsg_balance))

    # OTA gain and output resistance
    _, gmid_mirror, gmgds_mirror, ft_mirror = at_vgs(pfet, L_PMOS, vsg_balance)
    gm_mirror = gmid_mirror * i_side
    c_mirror = 2 * gm_mirror / (2 * math.pi * ft_mirror * 1e9) + C_MIRROR_DRAIN
    g_out = gm_input / gmgds_input + gm_mirror / gmgds_mirror
    gain = gm_input / g_out

    # pass device at full load, tt
    vsg_full = at_density(pfet, L_PMOS, i_pass_max / w_pass, vsd_pass_tt)
    _, gmid_pass, _, ft_pass = at_vgs(pfet, L_PMOS, vsg_full)
    gm_pass = gmid_pass * i_pass_max
    c_gate = gm_pass / (2 * math.pi * ft_pass * 1e9) + C_OTA_DRAIN

    # poles at full load
    # The mirror pole comes with a zero at twice its frequency, and the
    # input gate sits half bootstrapped by the tail node.
    crossover = gain * BETA * gm_pass / (2 * math.pi * C_LINE)
    gate_pole = g_out / (2 * math.pi * c_gate)
    mirror_pole = gm_mirror / (2 * math.pi * c_mirror)
    r_fb = BETA * (1 - BETA) * VREG / I_DIVIDER
    fb_pole = 1 / (2 * math.pi * r_fb * (c_input / 2 + C_FB_WIRE))
    margin = 90 - math.degrees(math.atan(crossover / gate_pole) + math.atan(crossover / fb_pole)
                               + math.atan(crossover / mirror_pole) - math.atan(crossover / (2 * mirror_pole)))
    decoupling = CAP_COUNT * CAP_W * CAP_L * CAP_DENSITY

    print(f"{'device':<22}{'L um':>8}{'W um':>9}{'I uA':>8}{'Vgs V':>8}")
    print(f"{'bias and tail unit':<22}{L_UNIT:>8.2f}{w_unit:>9.2f}{I_BIAS * 1e6:>8.1f}{vgs_unit:>8.3f}")
    print(f"{'input pair':<22}{L_INPUT:>8.2f}{w_input:>9.2f}{i_side * 1e6:>8.1f}{vgs_input:>8.3f}")
    print(f"{'mirror':<22}{L_PMOS:>8.2f}{w_mirror:>9.2f}{i_side * 1e6:>8.1f}{vsg_balance:>8.3f}")
    print(f"{'pass':<22}{L_PMOS:>8.2f}{w_pass:>9.2f}{i_pass_max * 1e6:>8.1f}{vsg_full:>8.3f}")
    print()
    print(f"pass width at ss_cold   {w_pass_min:8.2f} um, least")
    print(f"tail current            {i_tail * 1e6:8.1f} uA")
    print(f"tail node at tt         {VREF - vgs_input:8.3f} V")
    print(f"OTA gain                {gain:8.1f}")
    print(f"OTA output resistance   {1 / g_out / 1e3:8.1f} kohm")
    print(f"pass gm at full load    {gm_pass * 1e6:8.1f} uS")
    print(f"gate capacitance        {c_gate * 1e15:8.1f} fF")
    print(f"decoupling              {decoupling * 1e12:8.1f} pF")
    print(f"crossover at full load  {crossover / 1e6:8.1f} MHz")
    print(f"gate pole               {gate_pole / 1e6:8.1f} MHz")
    print(f"fb node pole            {fb_pole / 1e6:8.1f} MHz")
    print(f"mirror pole             {mirror_pole / 1e6:8.1f} MHz")
    print(f"phase margin, estimate  {margin:8.1f} deg")


if __name__ == "__main__":
    main()
