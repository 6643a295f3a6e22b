"""Read trip, its spread and the read failure rate of the efuse128 column.

Resistances are in ohms, voltages in volts and lengths in um. Every function takes the block
figures of one corner. The blown-link distribution is an assumption (BLOWN below), since no
published distribution for it was found.
"""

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


# trip

def series_difference(reference_leg, bit_leg):
    """Series resistance of the reference leg's switch or device less that of the bit line's."""
    _positive(reference_leg=reference_leg, bit_leg=bit_leg)
    return reference_leg - bit_leg


def offset_term(offset_v, slope_v_per_ohm):
    """Comparator offset as link resistance, through the leg's slope at the trip."""
    _finite(offset_v=offset_v)
    _positive(slope_v_per_ohm=slope_v_per_ohm)
    return offset_v / slope_v_per_ohm


def trip(reference, select, pull_down, replica, read_device, offset_v, slope_v_per_ohm):
    """Link resistance at which the bit line meets the reference leg."""
    _positive(reference=reference)
    found = (reference + series_difference(select, pull_down) + series_difference(replica, read_device)
             + offset_term(offset_v, slope_v_per_ohm))
    if found <= 0:
        raise ModelError(f"a trip of {found:.0f} ohm: the legs cannot carry equal currents at the crossing")
    return found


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


def blown_fail(trip_ohms, trip_sigma, blown=BLOWN, screen_ohms=None, drift=True, steps=2000):
    """Log probability that a blown link reads zero, its resistance below the trip.

    With a screen, only links above it (they passed program-verify-read) are counted, and the
    probability is conditional on passing. The trip is taken as lognormal with its relative sigma.
    """
    _positive(trip_ohms=trip_ohms, trip_sigma=trip_sigma, median=blown.median_ohms, sigma_ln=blown.sigma_ln,
              drift_median=blown.drift_median, drift_sigma_ln=blown.drift_sigma_ln)
    trip_ln = math.log(trip_ohms)
    spread = math.sqrt((trip_sigma / trip_ohms) ** 2 + (blown.drift_sigma_ln ** 2 if drift else 0))
    shift = math.log(blown.drift_median) if drift else 0.0
    centre = math.log(blown.median_ohms)
    if screen_ohms is None:
        low = centre - 12 * blown.sigma_ln
    else:
        _positive(screen_ohms=screen_ohms)
        low = math.log(screen_ohms)
    high = centre + 12 * blown.sigma_ln
    if low >= high:
        raise ModelError(f"the screen at {screen_ohms} ohm passes no blown link")

    # probability of the link below the trip, over the blown links above the screen
    width = (high - low) / steps
    logs, weights = [], []
    for index in range(steps):
        link_ln = low + (index + 0.5) * width
        density = math.exp(-0.5 * ((link_ln - centre) / blown.sigma_ln) ** 2)
        logs.append(log_upper_tail((link_ln - shift - trip_ln) / spread))
        weights.append(density)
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
