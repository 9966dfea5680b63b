# ------------------------------------------------------------------------------
# size.py: first-cut device sizes from the gm/ID tables
# ------------------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from design.lookup import FOLDER, TableError, value_at, width_for, worst  # noqa: E402

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"

# ------------------------------------------------------------------------------
# Planned values
# ------------------------------------------------------------------------------

CORNERS  = ("tt", "ss", "ff")
VDD      = {"tt": 1.20, "ss": 1.14, "ff": 1.26}
RESISTOR = {"tt": 1.00, "ss": 1.10, "ff": 0.90}    # rppd against typical

REFERENCE_LENGTH  = 0.5
REFERENCE_DENSITY = 50e-6 / 2e-6                   # 50 uA in w=2u, A/m

INDUCTANCE      = 1.0e-9
QUALITY         = 11
CENTRE          = 8.0e9
TANK_RESISTANCE = QUALITY * 2 * math.pi * CENTRE * INDUCTANCE
OSCILLATOR_TAIL = 2.0e-3
START_MARGIN    = 3.0
OSCILLATOR_TOP  = 9.1e9
TAIL_VDS        = 0.2

CML_HEADROOM  = 0.1
FT_RATIO      = 3.0
MILLER_TAIL   = 3.0e-3
DIVIDER_TAIL  = 1.5e-3
BUFFER_FIRST  = 1.5e-3
BUFFER_OUTPUT = 3.5e-3

PUMP_CURRENT   = 50e-6
PUMP_REFERENCE = 10e-6
PUMP_LENGTH    = 1.0
WINDOW         = (0.35, 0.80)
SWITCH_DROP    = 0.05
PUMP_HEADROOM  = 0.1
PAIR_SIGMA     = 0.0025

# Pelgrom coefficients of the kit's mismatch library (delvto_mm in V um, factuo_mm in um)
THRESHOLD_MISMATCH = {NMOS: 3.9e-3, PMOS: 2.2e-3}
GAIN_MISMATCH      = {NMOS: 0.005,  PMOS: 0.0033}

GRID = [value / 2 for value in range(8, 41)]       # gm/ID 4 to 20 in steps of 0.5


# ------------------------------------------------------------------------------
# Lookups at a fixed width
# ------------------------------------------------------------------------------

class Sizing:
    def __init__(self, folder):
        self.folder = folder

    def at(self, device, corner, length, column, density, vds=None):
        return value_at(device, corner, length, column, "current_density_a_per_m", density,
                        vds, self.folder)

    def width(self, device, length, current, gm_over_id, vds=None):
        return width_for(device, "tt", length, current, gm_over_id, vds, self.folder)

    def bias_ratio(self, corner):
        """Current of a gate-line tail against tt. The constant-gm core holds the
        reference's gm at 1/R, so its density follows the rppd corner."""
        gm_typical = value_at(NMOS, "tt", REFERENCE_LENGTH, "gm_per_width_s_per_m",
                              "current_density_a_per_m", REFERENCE_DENSITY, None, self.folder)
        density = value_at(NMOS, corner, REFERENCE_LENGTH, "current_density_a_per_m",
                           "gm_per_width_s_per_m", gm_typical / RESISTOR[corner], None,
                           self.folder)
        return density / REFERENCE_DENSITY

    def tail(self, current):
        width = current / REFERENCE_DENSITY * 1e6
        figures = {corner: {"current": current * self.bias_ratio(corner)} for corner in CORNERS}
        for corner in CORNERS:
            density = REFERENCE_DENSITY * self.bias_ratio(corner)
            figures[corner]["vgs"] = self.at(NMOS, corner, REFERENCE_LENGTH, "vgs_v", density)
            figures[corner]["vdsat"] = self.at(NMOS, corner, REFERENCE_LENGTH, "vdsat_v", density)
        return width, figures

    def pair(self, device, length, width, current, vds=None):
        """Figures of one device of WIDTH at CURRENT (tt value, scaled by the bias)."""
        figures = {}
        for corner in CORNERS:
            density = current * self.bias_ratio(corner) / (width * 1e-6)
            figures[corner] = {
                "gm_over_id": self.at(device, corner, length, "gm_over_id_per_v", density, vds),
                "vgs":        self.at(device, corner, length, "vgs_v", density, vds),
                "vdsat":      self.at(device, corner, length, "vdsat_v", density, vds),
                "ft":         self.at(device, corner, length, "ft_hz", density, vds),
                "current":    current * self.bias_ratio(corner),
            }
        return figures


# ------------------------------------------------------------------------------
# Printing
# ------------------------------------------------------------------------------

def spread(figures, key, scale=1.0, form="{:.2f}"):
    return "/".join(form.format(figures[corner][key] * scale) for corner in CORNERS)


def title(text):
    print()
    print("# " + "-" * 78)
    print(f"# {text}")
    print("# " + "-" * 78)


def device_line(name, device, width, length, detail, reason):
    print(f"{name:<14} {device:<13} {f'w={width:.1f}u':<10} {f'l={length:g}u':<7} {detail}")
    print(f"{'':<14} {reason}")


# ------------------------------------------------------------------------------
# Oscillator
# ------------------------------------------------------------------------------

def balance(sizing, corner, width_n, width_p, tail_width):
    """DC balance of the complementary pairs on a gate-line tail. The tail keeps its
    gate voltage, and its current follows its VDS, which the two pairs' VGS set.
    Returns None where the tail would fall below the table's lowest VDS."""
    line = sizing.at(NMOS, corner, REFERENCE_LENGTH, "vgs_v",
                     REFERENCE_DENSITY * sizing.bias_ratio(corner))
    top = VDD[corner] / 2

    def stack(current):
        vgs_n = sizing.at(NMOS, corner, 0.13, "vgs_v", current / 2 / (width_n * 1e-6))
        vgs_p = sizing.at(PMOS, corner, 0.13, "vgs_v", current / 2 / (width_p * 1e-6))
        return VDD[corner] - vgs_n - vgs_p

    def tail(vds):
        density = value_at(NMOS, corner, REFERENCE_LENGTH, "current_density_a_per_m", "vgs_v",
                           line, min(vds, top), sizing.folder)
        return density * tail_width * 1e-6

    low, high = 1e-6, tail(top)
    if stack(high) >= top:
        return high, top
    for _ in range(60):
        middle = (low + high) / 2
        vds = stack(middle)
        if vds >= TAIL_VDS and tail(vds) > middle:
            low = middle
        else:
            high = middle
    vds = stack(low)
    if vds < TAIL_VDS + 1e-3:
        return None
    return low, vds


def oscillator(sizing):
    title(f"Oscillator, {OSCILLATOR_TAIL * 1e3:g} mA tail, tank {TANK_RESISTANCE:.0f} Ohm "
          f"(1 nH, Q {QUALITY} at 8 GHz), figures tt/ss/ff")
    tail_width, tail = sizing.tail(OSCILLATOR_TAIL)

    chosen = None
    for target in GRID:
        try:
            width_n = sizing.width(NMOS, 0.13, OSCILLATOR_TAIL / 2, target)
            width_p = sizing.width(PMOS, 0.13, OSCILLATOR_TAIL / 2, target)
            points = {corner: balance(sizing, corner, width_n, width_p, tail_width)
                      for corner in CORNERS}
        except TableError:
            continue
        if None in points.values():
            continue
        figures = {}
        for corner, (current, vds) in points.items():
            figures[corner] = {"current": current, "vds": vds}
            for name, device, width in (("n", NMOS, width_n), ("p", PMOS, width_p)):
                density = current / 2 / (width * 1e-6)
                for key, column in (("gm_over_id", "gm_over_id_per_v"), ("vgs", "vgs_v"),
                                    ("vdsat", "vdsat_v"), ("ft", "ft_hz")):
                    figures[corner][f"{key}_{name}"] = sizing.at(device, corner, 0.13, column,
                                                                 density)
            gm = (figures[corner]["gm_over_id_n"] + figures[corner]["gm_over_id_p"]) * current / 2
            figures[corner]["margin"] = gm / 2 * TANK_RESISTANCE
            for name in ("n", "p"):
                figures[corner][f"cgg_{name}"] = (figures[corner][f"gm_over_id_{name}"] * current
                                                  / 2 / (2 * math.pi * figures[corner][f"ft_{name}"]))
        if worst({c: figures[c]["margin"] for c in CORNERS}, highest=False)[1] >= START_MARGIN:
            chosen = (target, width_n, width_p, figures)
            break
    if chosen is None:
        raise TableError("no pair size gives the start-up margin with the tail in the table")
    target, width_n, width_p, figures = chosen

    device_line("tail", NMOS, tail_width, REFERENCE_LENGTH,
                f"I {spread(figures, 'current', 1e3)} mA  VGS {spread(tail, 'vgs')}  "
                f"vdsat {spread(tail, 'vdsat')} V  VDS {spread(figures, 'vds')} V",
                "gate-line tail at 25 uA/um, current at the balance point on a line between "
                f"the two VDS sweeps, so on the low side (saturated {spread(tail, 'current', 1e3)} mA)")
    for name, device, width, key in (("nmos pair", NMOS, width_n, "n"),
                                     ("pmos pair", PMOS, width_p, "p")):
        device_line(name, device, width, 0.13,
                    f"gm/ID {spread(figures, 'gm_over_id_' + key, form='{:.1f}')}  "
                    f"VGS {spread(figures, 'vgs_' + key)}  vdsat {spread(figures, 'vdsat_' + key)} V  "
                    f"Cgg {spread(figures, 'cgg_' + key, 1e15, '{:.0f}')} fF",
                    f"gm/ID {target:g} at 1 mA at tt, the least width that keeps the tail "
                    f"at {TAIL_VDS:g} V or more at every corner")
    corner, low = worst({c: figures[c]["margin"] for c in CORNERS}, highest=False)
    per_side = 2 / ((2 * math.pi * OSCILLATOR_TOP) ** 2 * INDUCTANCE)
    print(f"start-up margin (gm_n+gm_p)/2 x Rp {spread(figures, 'margin', form='{:.1f}')} "
          f"(least {low:.1f} at {corner}), so headroom and not gain sets the pair size")
    print(f"tank capacitance per side at {OSCILLATOR_TOP / 1e9:g} GHz is {per_side * 1e15:.0f} fF "
          f"in all, against Cgg_n + Cgg_p of "
          f"{spread({c: {'c': figures[c]['cgg_n'] + figures[c]['cgg_p']} for c in CORNERS}, 'c', 1e15, '{:.0f}')} fF")


# ------------------------------------------------------------------------------
# CML stacks
# ------------------------------------------------------------------------------

def cml_pair(sizing, current, frequency):
    """Highest gm/ID at tt (least overdrive) whose fT stays FT_RATIO above FREQUENCY."""
    for target in sorted(GRID, reverse=True):
        try:
            width = sizing.width(NMOS, 0.13, current, target)
            figures = sizing.pair(NMOS, 0.13, width, current)
        except TableError:
            continue
        if all(figures[corner]["ft"] >= FT_RATIO * frequency for corner in CORNERS):
            return target, width, figures
    raise TableError(f"no pair reaches fT of {FT_RATIO * frequency / 1e9:.1f} GHz")


def cml_stage(sizing, label, tail_current, pairs):
    width, tail = sizing.tail(tail_current)
    device_line(f"{label} tail", NMOS, width, REFERENCE_LENGTH,
                f"I {spread(tail, 'current', 1e3)} mA  VGS {spread(tail, 'vgs')}  "
                f"vdsat {spread(tail, 'vdsat')} V",
                "gate-line tail at 25 uA/um, the line's own density")
    for name, share, frequency, switched in pairs:
        current = tail_current * share
        target, size, figures = cml_pair(sizing, current, frequency)
        detail = (f"gm/ID {spread(figures, 'gm_over_id', form='{:.1f}')}  "
                  f"VGS {spread(figures, 'vgs')}  vdsat {spread(figures, 'vdsat')} V  "
                  f"fT {spread(figures, 'ft', 1e-9, '{:.0f}')} GHz")
        reason = (f"gm/ID {target:g} at tt with {current * 1e3:g} mA, the least overdrive "
                  f"with fT {FT_RATIO:g}x {frequency / 1e9:g} GHz at every corner")
        device_line(f"{label} {name}", NMOS, size, 0.13, detail, reason)
        if switched:
            full = tail_current * sizing.bias_ratio("ss") / (size * 1e-6)
            vgs = sizing.at(NMOS, "ss", 0.13, "vgs_v", full)
            print(f"{'':<14} input common mode at least {CML_HEADROOM + vgs:.2f} V at ss keeps "
                  f"{CML_HEADROOM * 1e3:g} mV on the tail with the whole tail in one side "
                  f"(tail vdsat {tail['ss']['vdsat']:.2f} V)")


def cml(sizing):
    ratio = sizing.bias_ratio("ss")
    title("CML stacks on gate-line tails, figures tt/ss/ff")
    print(f"constant-gm tails carry {ratio:.2f} times their tt current at ss, "
          f"so I x R_L is {ratio * RESISTOR['ss']:.2f} times its tt value")
    cml_stage(sizing, "miller", MILLER_TAIL,
              [("lower", 0.5, OSCILLATOR_TOP, True),
               ("quad", 0.25, OSCILLATOR_TOP / 2, False)])
    print()
    cml_stage(sizing, "latch", DIVIDER_TAIL / 2,
              [("pairs", 0.5, OSCILLATOR_TOP / 2, True)])
    print(f"{'':<14} two latches share the {DIVIDER_TAIL * 1e3:g} mA, and the CML-to-CMOS "
          "stage is not in this figure")
    print()
    cml_stage(sizing, "buffer 1", BUFFER_FIRST, [("pair", 0.5, OSCILLATOR_TOP, True)])
    cml_stage(sizing, "buffer 2", BUFFER_OUTPUT, [("pair", 0.5, OSCILLATOR_TOP, True)])
    print(f"{'':<14} the output stage takes {BUFFER_OUTPUT * 1e3:g} of the "
          f"{(BUFFER_FIRST + BUFFER_OUTPUT) * 1e3:g} mA because it drives the 50 fF loads")


# ------------------------------------------------------------------------------
# Charge pump
# ------------------------------------------------------------------------------

def pump(sizing):
    title(f"Charge pump sources, {PUMP_CURRENT * 1e6:g} uA, figures tt/ss/ff")
    currents = "/".join(f"{PUMP_CURRENT * VDD[c] / VDD['tt'] / RESISTOR[c] * 1e6:.0f}"
                        for c in CORNERS)
    print(f"pump current {currents} uA as it follows vdd/R, with {SWITCH_DROP * 1e3:g} mV "
          "allowed for the steering switch")

    room = {
        NMOS: {corner: WINDOW[0] - SWITCH_DROP for corner in CORNERS},
        PMOS: {corner: VDD[corner] - WINDOW[1] - SWITCH_DROP for corner in CORNERS},
    }
    for name, device in (("down source", NMOS), ("up source", PMOS)):
        chosen = None
        for target in GRID:
            try:
                width = sizing.width(device, PUMP_LENGTH, PUMP_CURRENT, target,
                                     vds=room[device]["tt"])
                figures = {}
                for corner in CORNERS:
                    current = PUMP_CURRENT * VDD[corner] / VDD["tt"] / RESISTOR[corner]
                    density = current / (width * 1e-6)
                    figures[corner] = {
                        "vdsat": sizing.at(device, corner, PUMP_LENGTH, "vdsat_v", density,
                                           room[device][corner]),
                        "gm_over_id": sizing.at(device, corner, PUMP_LENGTH, "gm_over_id_per_v",
                                                density, room[device][corner]),
                        "vds": room[device][corner],
                    }
            except TableError:
                continue
            if all(figures[c]["vds"] - figures[c]["vdsat"] >= PUMP_HEADROOM for c in CORNERS):
                chosen = (target, width, figures)
                break
        if chosen is None:
            raise TableError(f"no {name} keeps {PUMP_HEADROOM * 1e3:g} mV of headroom")
        target, width, figures = chosen

        area = width * PUMP_LENGTH
        gm_over_id = max(figures[c]["gm_over_id"] for c in CORNERS)
        per_device = math.hypot(gm_over_id * THRESHOLD_MISMATCH[device], GAIN_MISMATCH[device])
        sigma = math.sqrt(2) * per_device / math.sqrt(area)
        needed = 2 * (per_device / PAIR_SIGMA) ** 2
        long_length = math.sqrt(needed / (width / PUMP_LENGTH))
        device_line(name, device, width, PUMP_LENGTH,
                    f"gm/ID {spread(figures, 'gm_over_id', form='{:.1f}')}  "
                    f"vdsat {spread(figures, 'vdsat')} V  VDS {spread(figures, 'vds')} V",
                    f"gm/ID {target:g} at tt, the lowest (best matched) that keeps "
                    f"{PUMP_HEADROOM * 1e3:g} mV over vdsat at the window edge at every corner")
        print(f"{'':<14} reference for {PUMP_REFERENCE * 1e6:g} uA is one fifth "
              f"(w={width / 5:.1f}u); mirror pair sigma {sigma * 100:.2f}% at this size")
        print(f"{'':<14} {PAIR_SIGMA * 100:g}% a pair (four pairs within the 0.5% sigma of the "
              f"random budget) needs W x L of {needed:.0f} um2, about "
              f"w={long_length * width / PUMP_LENGTH:.0f}u l={long_length:.1f}u at this W/L")


def main():
    parser = argparse.ArgumentParser(description="first-cut sizes from the gm/ID tables")
    parser.add_argument("--tables", type=Path, default=FOLDER)
    arguments = parser.parse_args()

    sizing = Sizing(arguments.tables)
    try:
        print(f"First-cut sizes from the gm/ID tables in {arguments.tables} (schematic)")
        oscillator(sizing)
        cml(sizing)
        pump(sizing)
    except TableError as error:
        print(f"size: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
