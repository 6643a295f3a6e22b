"""Read trip, its spread and the read failure rate of the efuse128 column.

Resistances are in ohms, voltages in volts and lengths in um. Every function takes the block
figures of one corner. The blown-link distribution is an assumption (BLOWN below), since no
published distribution for it was found.
"""

import bisect
import math
from dataclasses import dataclass

BITS = 128
BOLTZMANN = 1.380649e-23


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class BlownLink:
    """Lognormal blown link at wafer test, divided by a lognormal drift factor after ten years."""

    median_ohms: float
    sigma_ln: float
    drift_median: float
    drift_sigma_ln: float


# Assumed. A blown link is "tens of kOhm or more" in Design of eFuse OTP IP for Illumination
# Sensors Using Single Devices, section II, which gives no spread and no drift. The drift puts a
# factor of three, which the read trip allows a link that passed PVR, at 4.6 sigma.
BLOWN = BlownLink(median_ohms=30e3, sigma_ln=0.3, drift_median=1.25, drift_sigma_ln=0.19)


def _finite(**values):
    for name, value in values.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise ModelError(f"{name} is {value!r}")


def _positive(**values):
    _finite(**values)
    for name, value in values.items():
        if value <= 0:
            raise ModelError(f"{name} must be positive, not {value}")


# block curves

@dataclass(frozen=True)
class Curve:
    """y against x from a DC sweep of one block, x increasing, read by straight lines between points."""

    x: tuple
    y: tuple

    def __post_init__(self):
        if len(self.x) != len(self.y) or len(self.x) < 2:
            raise ModelError(f"a curve needs two or more points, not {len(self.x)} and {len(self.y)}")
        _finite(**{f"x{index}": value for index, value in enumerate(self.x)})
        _finite(**{f"y{index}": value for index, value in enumerate(self.y)})
        if any(later <= earlier for earlier, later in zip(self.x, self.x[1:])):
            raise ModelError("the sweep does not increase")

    def at(self, x):
        _finite(x=x)
        if not self.x[0] <= x <= self.x[-1]:
            raise ModelError(f"{x:.6g} is outside the sweep, {self.x[0]:.6g} to {self.x[-1]:.6g}")
        index = min(bisect.bisect_right(self.x, x), len(self.x) - 1)
        x0, x1, y0, y1 = self.x[index - 1], self.x[index], self.y[index - 1], self.y[index]
        return y0 + (y1 - y0) * (x - x0) / (x1 - x0)

    def where(self, y):
        """The first x at which the curve reaches y."""
        _finite(y=y)
        for x0, x1, y0, y1 in zip(self.x, self.x[1:], self.y, self.y[1:]):
            if min(y0, y1) <= y <= max(y0, y1) and y0 != y1:
                return x0 + (x1 - x0) * (y - y0) / (y1 - y0)
        raise ModelError(f"the curve never reaches {y:.6g} (it spans {min(self.y):.6g} to {max(self.y):.6g})")


@dataclass(frozen=True)
class Leg:
    """Operating point of one leg at the trip: voltage, current, and the nodes of its series path."""

    leg_v: float
    current: float
    source_v: float
    bottom_v: float


# trip

def load_current(load, leg_v):
    """Current that a leg's load pair half gives at a leg voltage."""
    current = load.at(leg_v)
    if current <= 0:
        raise ModelError(f"the load gives {current:.3g} A at {leg_v:.4g} V")
    return current


def reference_leg(load, reference, fnr, slr):
    """REF where the load's current meets the reference cell's, with the cell's inner nodes there.

    fnr and slr are the reference cell's resistor ends against its REF voltage.
    """
    apart = Curve(load.x, tuple(supply - sink for supply, sink in zip(load.y, (reference.at(v) for v in load.x))))
    leg_v = apart.where(0.0)
    return Leg(leg_v, load_current(load, leg_v), fnr.at(leg_v), slr.at(leg_v))


def bit_leg_voltage(reference_v, offset_v):
    """BL at the trip: the comparator decides where BL stands its input offset above REF."""
    _finite(reference_v=reference_v, offset_v=offset_v)
    return reference_v + offset_v


def _bracket(cell, bl_v):
    """The two swept BL voltages of the cell's curves around bl_v, and bl_v's share of the way between."""
    levels = sorted(cell)
    _finite(bl_v=bl_v)
    if len(levels) < 2 or not levels[0] <= bl_v <= levels[-1]:
        raise ModelError(f"BL at {bl_v:.4g} V is outside the cell's sweep")
    upper = max(bisect.bisect_left(levels, bl_v), 1)
    lower = upper - 1
    return levels[lower], levels[upper], (bl_v - levels[lower]) / (levels[upper] - levels[lower])


def read_device_source(cell, bl_v, current):
    """FN at which the read device carries a current with its drain at bl_v.

    cell is {BL voltage: Curve of BL current against FN}, from the cell alone; between two swept
    BL voltages the FN voltages found at each are interpolated.
    """
    lower, upper, share = _bracket(cell, bl_v)
    below, above = cell[lower].where(current), cell[upper].where(current)
    return below + (above - below) * share


def pull_down_voltage(pull_down, current):
    """SL at which the SL driver's pull-down sinks a current."""
    _positive(current=current)
    return pull_down.where(current)


def link_at_trip(bit):
    """Link resistance that puts the bit line at its trip: the drop across the link over its current."""
    _positive(current=bit.current)
    found = (bit.source_v - bit.bottom_v) / bit.current
    if found <= 0:
        raise ModelError(f"a trip of {found:.0f} ohm: the bit line cannot reach the reference leg")
    return found


def trip_legs(parts, offset_v):
    """Both legs at the trip, from the curves of the parts: load (bit-line and reference halves),
    reference cell with its inner nodes, cell and SL pull-down."""
    reference = reference_leg(parts["load_ref"], parts["reference"], parts["fnr"], parts["slr"])
    bl_v = bit_leg_voltage(reference.leg_v, offset_v)
    current = load_current(parts["load_bl"], bl_v)
    bit = Leg(bl_v, current, read_device_source(parts["cell"], bl_v, current),
              pull_down_voltage(parts["pull_down"], current))
    return reference, bit


def trip(parts, offset_v):
    """Link resistance at which the bit line meets the reference leg plus the comparator's offset."""
    return link_at_trip(trip_legs(parts, offset_v)[1])


def trip_terms(reference, bit):
    """The trip split into the series parts of both legs, in ohms; they add up to the trip.

    With equal currents the trip is the reference resistor, plus the select less the pull-down,
    plus the replica's drop less the read device's over the current. What the unequal currents
    leave (the offset moves BL along its load) is the last term.
    """
    replica_drop = reference.leg_v - reference.source_v
    read_drop = bit.leg_v - bit.source_v
    terms = {"reference": (reference.source_v - reference.bottom_v) / reference.current,
             "select": reference.bottom_v / reference.current,
             "pull_down": -bit.bottom_v / bit.current,
             "read_devices": (replica_drop - read_drop) / reference.current}
    terms["offset"] = link_at_trip(bit) - sum(terms.values())
    return terms


def bit_current(parts, bl_v, link_ohms, steps=60):
    """Current of the bit line's path at a BL voltage and a link resistance, found by bisection."""
    _positive(link_ohms=link_ohms)
    lower, upper, _ = _bracket(parts["cell"], bl_v)
    low = 0.0
    high = min(max(parts["pull_down"].y), max(parts["cell"][lower].y), max(parts["cell"][upper].y))
    for _ in range(steps):
        current = (low + high) / 2
        if read_device_source(parts["cell"], bl_v, current) - pull_down_voltage(parts["pull_down"], current) > current * link_ohms:
            low = current
        else:
            high = current
    return (low + high) / 2


def trip_error_pct(model_ohms, transistor_ohms):
    _positive(model_ohms=model_ohms, transistor_ohms=transistor_ohms)
    return abs(model_ohms / transistor_ohms - 1) * 100


# mismatch

def threshold_sigma(coefficient_v_um, width, length):
    """Kit's threshold mismatch of one device, coefficient over the root of its area."""
    _positive(coefficient_v_um=coefficient_v_um, width=width, length=length)
    return coefficient_v_um / math.sqrt(width * length)


def pair_offset_sigma(coefficient_v_um, width, length):
    """Input offset of a pair of equal devices."""
    return math.sqrt(2) * threshold_sigma(coefficient_v_um, width, length)


def resistor_sigma(ohms, coefficient_um, width, length):
    """Kit's mismatch of one poly resistor, as a fraction of it over the root of its area."""
    _positive(ohms=ohms, coefficient_um=coefficient_um, width=width, length=length)
    return ohms * coefficient_um / math.sqrt(width * length)


def switch_pair_sigma(ohms_per_volt, coefficient_v_um, width, length):
    """Resistance difference of a switch and its copy from their threshold mismatch."""
    _finite(ohms_per_volt=ohms_per_volt)
    return math.sqrt(2) * abs(ohms_per_volt) * threshold_sigma(coefficient_v_um, width, length)


def load_pair_fraction(loads):
    """Relative mismatch of the bit-line load against its copy, for parallel resistors of one material.

    loads is [(coefficient_um, width, length)], each taking a share of the current in proportion
    to width over length.
    """
    if not loads:
        raise ModelError("no load resistor given")
    shares = []
    for coefficient, width, length in loads:
        _positive(coefficient=coefficient, width=width, length=length)
        shares.append((width / length, coefficient / math.sqrt(width * length)))
    total = sum(share for share, _ in shares)
    return math.sqrt(2) * math.sqrt(sum((share * sigma) ** 2 for share, sigma in shares)) / total


def root_sum_square(*sigmas):
    if not sigmas:
        raise ModelError("no spread given")
    _finite(**{f"sigma{index}": sigma for index, sigma in enumerate(sigmas)})
    if any(sigma < 0 for sigma in sigmas):
        raise ModelError(f"negative spread in {sigmas}")
    return math.sqrt(sum(sigma * sigma for sigma in sigmas))


def three_sigma(trip_ohms, sigma_ohms):
    """Trip less and plus three sigma, the ends that a row under mismatch judges."""
    _positive(trip_ohms=trip_ohms)
    _finite(sigma_ohms=sigma_ohms)
    if sigma_ohms < 0:
        raise ModelError(f"negative spread {sigma_ohms}")
    return trip_ohms - 3 * sigma_ohms, trip_ohms + 3 * sigma_ohms


# noise

def noise_ohms(noise_v, slope_v_per_ohm):
    """Integrated noise at the comparator input, as link resistance."""
    _positive(noise_v=noise_v, slope_v_per_ohm=slope_v_per_ohm)
    return noise_v / slope_v_per_ohm


def bounded_noise(devices_v, parts_v):
    """Device noise where the kit gives nan channel noise, with the run's largest channel noise in its place.

    nfet_g5v0d10v5 returns nan for the channel noise (the .id part) of some devices at the fast
    corner, and ngspice leaves those devices out of its total. Each such device is counted with
    the largest finite channel noise of the run and its own other parts, so the estimate errs
    high. Returns the devices' noise and the names of the devices so bounded.
    """
    channel = [value for name, value in parts_v.items() if name.endswith(".id") and math.isfinite(value)]
    bounded, named = {}, []
    for name, value in devices_v.items():
        if math.isfinite(value):
            bounded[name] = value
            continue
        own = {part: level for part, level in parts_v.items() if part.startswith(name + ".")}
        broken = [part for part, level in own.items() if not math.isfinite(level)]
        if broken != [name + ".id"]:
            raise ModelError(f"noise of {name} is {value}, with {broken or 'no part'} not a number")
        if not channel:
            raise ModelError("no device has a finite channel noise to stand in")
        others = sum(level * level for part, level in own.items() if math.isfinite(level))
        bounded[name] = math.sqrt(others + max(channel) ** 2)
        named.append(name)
    return bounded, named


def checked_noise(total_v, contributions_v):
    """Total integrated noise, refused where a contribution is not a number or the parts exceed the total.

    A fully-on nfet_g5v0d10v5 can give negative thermal noise in the kit, which shows as a
    missing contribution (nan) or as a total below the power of the others.
    """
    _positive(total_v=total_v)
    if not contributions_v:
        raise ModelError("no noise contributions given")
    for name, value in contributions_v.items():
        if not math.isfinite(value) or value < 0:
            raise ModelError(f"noise of {name} is {value}")
    power = sum(value * value for value in contributions_v.values())
    if power > total_v * total_v * 1.01:
        raise ModelError(f"noise contributions reach {math.sqrt(power):.3g} V against a total of {total_v:.3g} V")
    return total_v


def strobe_bandwidth(edge_s):
    """Upper end of the noise integral, from the strobe's edge."""
    _positive(edge_s=edge_s)
    return 1 / (2 * edge_s)


# distributions

def log_upper_tail(z):
    """Natural log of the probability that a standard normal exceeds z, also far in the tail."""
    _finite(z=z)
    tail = 0.5 * math.erfc(z / math.sqrt(2))
    if tail > 1e-300:
        return math.log(tail)
    series = 1 - 1 / z ** 2 + 3 / z ** 4 - 15 / z ** 6
    return -z * z / 2 - math.log(z * math.sqrt(2 * math.pi)) + math.log(series)


def unblown_fail(trip_ohms, trip_sigma, link_ohms, link_sigma):
    """Log probability that an unblown link reads one, its resistance above the trip."""
    _positive(trip_ohms=trip_ohms, link_ohms=link_ohms)
    spread = root_sum_square(trip_sigma, link_sigma)
    if spread == 0:
        raise ModelError("trip and link have no spread")
    return log_upper_tail((trip_ohms - link_ohms) / spread)


def blown_fail(trip_ohms, trip_sigma, blown=BLOWN, screen_ohms=None, screen_sigma=0.0, drift=True, steps=2000):
    """Log probability that a blown link reads zero, its resistance below the trip.

    With a screen, only links that passed program-verify-read at it count, and the probability is
    conditional on passing. The screen is normal with screen_sigma (a step where it is zero) and
    the trip is taken as lognormal with its relative sigma.
    """
    _positive(trip_ohms=trip_ohms, trip_sigma=trip_sigma, median=blown.median_ohms, sigma_ln=blown.sigma_ln,
              drift_median=blown.drift_median, drift_sigma_ln=blown.drift_sigma_ln)
    _finite(screen_sigma=screen_sigma)
    if screen_sigma < 0:
        raise ModelError(f"negative screen spread {screen_sigma}")
    trip_ln = math.log(trip_ohms)
    spread = math.sqrt((trip_sigma / trip_ohms) ** 2 + (blown.drift_sigma_ln ** 2 if drift else 0))
    shift = math.log(blown.drift_median) if drift else 0.0
    centre = math.log(blown.median_ohms)
    low = centre - 12 * blown.sigma_ln
    if screen_ohms is not None:
        _positive(screen_ohms=screen_ohms)
        low = max(low, math.log(max(screen_ohms - 12 * screen_sigma, screen_ohms / 100)))
    high = centre + 12 * blown.sigma_ln
    if low >= high:
        raise ModelError(f"the screen at {screen_ohms} ohm passes no blown link")

    # probability of the link below the trip, over the blown links that pass the screen
    width = (high - low) / steps
    logs, weights = [], []
    for index in range(steps):
        link_ln = low + (index + 0.5) * width
        weight = -0.5 * ((link_ln - centre) / blown.sigma_ln) ** 2
        if screen_ohms is not None and screen_sigma > 0:
            weight += log_upper_tail((screen_ohms - math.exp(link_ln)) / screen_sigma)
        elif screen_ohms is not None and math.exp(link_ln) < screen_ohms:
            continue
        logs.append(log_upper_tail((link_ln - shift - trip_ln) / spread))
        weights.append(weight)
    if not weights:
        raise ModelError(f"the screen at {screen_ohms} ohm passes no blown link")
    top = max(weights)
    weights = [math.exp(weight - top) for weight in weights]
    peak = max(logs)
    total = sum(weights)
    return peak + math.log(sum(weight * math.exp(value - peak) for weight, value in zip(weights, logs)) / total)


def worst(*log_probabilities):
    """Worst bit: the larger log failure probability."""
    if not log_probabilities:
        raise ModelError("no failure probability given")
    _finite(**{f"p{index}": value for index, value in enumerate(log_probabilities)})
    return max(log_probabilities)


def array_fail_log10(bit_log, bits=BITS):
    """log10 of the probability that at least one of bits reads wrong, each failing with exp(bit_log)."""
    _finite(bit_log=bit_log)
    if bit_log > 0:
        raise ModelError(f"a log probability of {bit_log} is above zero")
    if bits < 1:
        raise ModelError(f"{bits} bits")
    probability = math.exp(bit_log)
    if probability < 1e-12:
        return (bit_log + math.log(bits)) / math.log(10)
    return math.log10(-math.expm1(bits * math.log1p(-probability)))
