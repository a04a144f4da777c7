"""Model of the CHARM core: VREF over temperature, start-up margins and output noise."""

import bisect
import json
import math
from pathlib import Path

from charm.waveform import WaveformError

# design counts, as drawn in charm_core and charm_out
Q2_UNITS = 8
R1_UNITS = 5
R2_UNITS = 49
R3_UNITS = 49
R4_SEGMENTS = 3
R4_SEGMENT_UNITS = 16
TAP_SHARES = (1 / 3, 2 / 3, 1.0)
RM_UNITS = 84
R6_UNITS = 12
COPY_SHARE = 0.5

# R1 and each R4 segment end in one short trim unit, lengths in um. A short unit
# is mostly head, whose resistance has no temperature coefficient in the kit, so
# it is run as a unit of its own rather than counted as a share of a long one.
R1_TRIM_L = 0.55
R4_TRIM_L = 0.9

# Emitter currents of the unit runs, ten a decade from 32 nA to 32 uA. They are
# rounded as the deck prints them, so that the model reads the very grid simulated.
CURRENT_GRID = tuple(float(f"{10 ** (-7.5 + step / 10):.6e}") for step in range(31))

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
KELVIN = 273.15


class ModelError(WaveformError):
    """Model inputs that are missing or unusable, or a core with no solution."""


def thermal_voltage(temperature):
    return BOLTZMANN_OVER_CHARGE * (temperature + KELVIN)


class UnitDevices:
    """One pnp unit, eight in parallel, one resistor unit and the trim units, at one temperature.

    vbe_one and vbe_eight are the emitter voltages at the grid currents, the eight
    units carrying that current between them. r1_trim and r4_trim are the trim units
    of R1 and of an R4 segment, zero for strings without one.
    """

    def __init__(self, temperature, currents, vbe_one, vbe_eight, r_unit, r1_trim=0.0,
                 r4_trim=0.0):
        if not len(currents) == len(vbe_one) == len(vbe_eight) >= 3:
            raise ModelError(f"unit tables at {temperature:g} C differ in length or have "
                             f"fewer than 3 currents")
        values = list(currents) + list(vbe_one) + list(vbe_eight) + [r_unit, r1_trim, r4_trim]
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise ModelError(f"unit tables at {temperature:g} C hold a value that is not a number")
        if min(currents) <= 0 or any(after <= before for before, after in zip(currents, currents[1:])):
            raise ModelError(f"grid currents at {temperature:g} C must be positive and rise")
        for name, table in (("one unit", vbe_one), ("eight units", vbe_eight)):
            if any(after <= before for before, after in zip(table, table[1:])):
                raise ModelError(f"VBE of {name} at {temperature:g} C does not rise with current")
        if not r_unit > 0:
            raise ModelError(f"resistor unit at {temperature:g} C is {r_unit:g} Ohm")
        if r1_trim < 0 or r4_trim < 0:
            raise ModelError(f"trim units at {temperature:g} C are {r1_trim:g} and {r4_trim:g} Ohm")
        self.temperature = temperature
        self.currents = list(currents)
        self.vbe_one = list(vbe_one)
        self.vbe_eight = list(vbe_eight)
        self.r_unit = r_unit
        self.r1_trim = r1_trim
        self.r4_trim = r4_trim
        self._logs = [math.log(current) for current in currents]

    def vbe(self, current, units=1):
        """Emitter voltage of one unit (units=1) or of the eight (units=8) at a total current.

        Quadratic in the log of the current through the three nearest grid points.
        """
        table = {1: self.vbe_one, Q2_UNITS: self.vbe_eight}.get(units)
        if table is None:
            raise ModelError(f"no unit table for {units} pnps in parallel")
        if not self.currents[0] <= current <= self.currents[-1]:
            raise ModelError(f"{current:.4g} A lies outside the unit grid, "
                             f"{self.currents[0]:.4g} to {self.currents[-1]:.4g} A")
        position = math.log(current)
        index = bisect.bisect_left(self._logs, position)
        first = min(max(index - 2, 0), len(self._logs) - 3)
        if first + 3 < len(self._logs) and position - self._logs[first] > self._logs[first + 3] - position:
            first += 1
        result = 0.0
        for this in range(first, first + 3):
            weight = table[this]
            for other in range(first, first + 3):
                if other != this:
                    weight *= (position - self._logs[other]) / (self._logs[this] - self._logs[other])
            result += weight
        return result

    def resistance(self, units):
        return units * self.r_unit

    def r1(self):
        return self.resistance(R1_UNITS) + self.r1_trim

    def r4(self):
        return R4_SEGMENTS * (self.resistance(R4_SEGMENT_UNITS) + self.r4_trim)


class CorePoint:
    """Operating point of the core and the output string from the model.

    The lift current joins the OUT leg at IOUT only, so VREF = (I_out + I_lift) R4
    while the copy and the threshold never see it.
    """

    def __init__(self, temperature, q1_current, q2_current, vx, vy, leg_current, out_current,
                 lift_current, unit):
        self.temperature = temperature
        self.q1_current = q1_current
        self.q2_current = q2_current
        self.vx = vx
        self.vy = vy
        self.leg_current = leg_current
        self.out_current = out_current
        self.lift_current = lift_current
        self.vref = (out_current + lift_current) * unit.r4()
        self.vm = COPY_SHARE * leg_current * unit.resistance(RM_UNITS)
        self.r2_share = vx / unit.resistance(R2_UNITS) / leg_current

    def tap(self, share):
        return self.vref * share


def solve_core(unit, offset=0.0, y_mismatch=0.0, out_mismatch=0.0, lift_current=0.0):
    """Solve the core at one temperature.

    offset is the EA input offset, VY less VX. y_mismatch and out_mismatch are the
    Y and OUT leg currents relative to the X leg, less one. The X leg carries
    VX/R2 + I1, the Y leg VY/R3 + I2, and I2 R1 = VY - VBE8(I2). lift_current is
    the curvature block's current into IOUT.
    """
    r1 = unit.r1()
    r2 = unit.resistance(R2_UNITS)
    r3 = unit.resistance(R3_UNITS)

    def legs(q1_current):
        vx = unit.vbe(q1_current)
        leg_current = vx / r2 + q1_current
        vy = vx + offset
        q2_current = leg_current * (1 + y_mismatch) - vy / r3
        return vx, vy, leg_current, q2_current

    def residual(log_current):
        vx, vy, leg_current, q2_current = legs(math.exp(log_current))
        if q2_current <= 0:
            raise ModelError(f"Q2 would carry {q2_current:.4g} A at {unit.temperature:g} C")
        return vy - unit.vbe(q2_current, Q2_UNITS) - q2_current * r1

    # Start from the ideal law, I1 = VT ln(n) / R1, and widen by four each side.
    guess = thermal_voltage(unit.temperature) * math.log(Q2_UNITS) / r1
    low = math.log(max(guess / 4, unit.currents[0] * 1.001))
    high = math.log(min(guess * 4, unit.currents[-1] / 1.001))
    q1_current = math.exp(find_root(residual, low, high, f"core at {unit.temperature:g} C"))
    vx, vy, leg_current, q2_current = legs(q1_current)
    return CorePoint(unit.temperature, q1_current, q2_current, vx, vy, leg_current,
                     leg_current * (1 + out_mismatch), lift_current, unit)


def find_root(function, low, high, what, tolerance=1e-13):
    """Root of a function that changes sign between low and high (Illinois method)."""
    f_low, f_high = function(low), function(high)
    if f_low == 0:
        return low
    if f_high == 0:
        return high
    if (f_low > 0) == (f_high > 0):
        raise ModelError(f"{what}: no solution between {low:.6g} and {high:.6g}")
    side = 0
    for _ in range(200):
        middle = (low * f_high - high * f_low) / (f_high - f_low)
        f_middle = function(middle)
        if f_middle == 0 or abs(high - low) < tolerance:
            return middle
        if (f_middle > 0) == (f_high > 0):
            high, f_high = middle, f_middle
            if side == -1:
                f_low /= 2
            side = -1
        else:
            low, f_low = middle, f_middle
            if side == 1:
                f_high /= 2
            side = 1
    raise ModelError(f"{what}: no convergence")


class CurvatureLift:
    """Current of charm_curv into IOUT, I = A exp(-B / T), from its run over temperature.

    The exponential device sees a fixed share of a VBE less gate drive than its
    reference, and VBE falls near linearly with T, so ln I is near a straight line
    in 1/T. The line is fitted in log space over every run temperature.
    """

    def __init__(self, temperatures, currents):
        if not len(temperatures) == len(currents) >= 3:
            raise ModelError(f"lift fit needs equal lists of at least 3 temperatures and "
                             f"currents, not {len(temperatures)} and {len(currents)}")
        if not all(isinstance(value, (int, float)) and math.isfinite(value)
                   for value in list(temperatures) + list(currents)):
            raise ModelError("lift table holds a value that is not a number")
        for temperature, current in zip(temperatures, currents):
            if not current > 0:
                raise ModelError(f"lift current at {temperature:g} C is {current:.4g} A; "
                                 f"the block is off or its table is not the run's")
        if len(set(temperatures)) != len(temperatures):
            raise ModelError("lift table repeats a temperature")
        self.temperatures = list(temperatures)
        self.currents = list(currents)

        # ln I = ln A - B x with x = 1/T
        # Each point is weighted by its current squared, so that the fit holds the
        # error in amps rather than in ratio. The hot end, where the lift counts,
        # then sets the line, and the picoamps of the cold end cannot tilt it.
        inverse = [1 / (temperature + KELVIN) for temperature in temperatures]
        logs = [math.log(current) for current in currents]
        weights = [(current / max(currents)) ** 2 for current in currents]
        total = sum(weights)
        centre_x = sum(w * x for w, x in zip(weights, inverse)) / total
        centre_y = sum(w * y for w, y in zip(weights, logs)) / total
        slope = (sum(w * (x - centre_x) * (y - centre_y) for w, x, y in zip(weights, inverse, logs))
                 / sum(w * (x - centre_x) ** 2 for w, x in zip(weights, inverse)))
        self.activation = -slope
        self.amplitude = math.exp(centre_y - slope * centre_x)

    def current(self, temperature):
        return self.amplitude * math.exp(-self.activation / (temperature + KELVIN))


def bias_current(unit, vcmp, ve3):
    """Threshold branch current from its two ends, across R6."""
    current = (vcmp - ve3) / unit.resistance(R6_UNITS)
    if not current > 0:
        raise ModelError(f"threshold branch at {unit.temperature:g} C carries {current:.4g} A")
    return current


def threshold(unit, current):
    """VCMP = VBE3 + IB R6."""
    return unit.vbe(current) + current * unit.resistance(R6_UNITS)


def fault_copy(point):
    """Normal copy times the share of the X leg that flows in R2."""
    return point.vm * point.r2_share


def margins(point, vcmp, comparator_offset=0.0):
    """Normal and fault margins in V against the comparator's trip, VCMP plus its offset."""
    trip = vcmp + comparator_offset
    return point.vm - trip, trip - fault_copy(point)


def worst_deviation(temperatures, model, transistors):
    """Largest |model - transistors| and the temperature where it falls."""
    if not len(temperatures) == len(model) == len(transistors) >= 1:
        raise ModelError("deviation needs equal, non-empty lists of temperatures and values")
    deviations = [abs(ours - theirs) for ours, theirs in zip(model, transistors)]
    if not all(math.isfinite(deviation) for deviation in deviations):
        raise ModelError("deviation of a value that is not a number")
    index = max(range(len(deviations)), key=deviations.__getitem__)
    return deviations[index], temperatures[index]


def sample_sigma(values):
    """Standard deviation with n - 1, of at least two values."""
    if len(values) < 2:
        raise ModelError(f"a sigma needs at least 2 samples, not {len(values)}")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


# output noise

def _power_law(f1, s1, f2, s2):
    """Exponent of the power law through two points of a spectrum."""
    return math.log(s2 / s1) / math.log(f2 / f1)


def _checked_spectrum(frequencies, psd):
    if len(frequencies) != len(psd) or len(frequencies) < 2:
        raise ModelError("noise spectrum needs equal lists of at least 2 points")
    if any(after <= before for before, after in zip(frequencies, frequencies[1:])) or frequencies[0] <= 0:
        raise ModelError("noise frequencies must be positive and rise")
    if not all(math.isfinite(value) and value > 0 for value in psd):
        raise ModelError("noise density is not positive everywhere; a fully-on switch in the "
                         "path gives negative thermal noise in this kit")


def density_at(frequencies, psd, frequency):
    """Power density (V^2/Hz) at one frequency, on a straight line in log-log."""
    _checked_spectrum(frequencies, psd)
    if not frequencies[0] * (1 - 1e-9) <= frequency <= frequencies[-1] * (1 + 1e-9):
        raise ModelError(f"{frequency:g} Hz lies outside the spectrum, "
                         f"{frequencies[0]:g} to {frequencies[-1]:g} Hz")
    index = min(max(bisect.bisect_left(frequencies, frequency), 1), len(frequencies) - 1)
    f1, f2 = frequencies[index - 1], frequencies[index]
    s1, s2 = psd[index - 1], psd[index]
    return s1 * (frequency / f1) ** _power_law(f1, s1, f2, s2)


def integrated_noise(frequencies, psd, low, high):
    """RMS voltage from low to high, each interval of the spectrum taken as a power law."""
    _checked_spectrum(frequencies, psd)
    if not low < high:
        raise ModelError(f"noise band from {low:g} to {high:g} Hz is empty")
    points = [(low, density_at(frequencies, psd, low))]
    points += [(f, s) for f, s in zip(frequencies, psd) if low < f < high]
    points.append((high, density_at(frequencies, psd, high)))
    total = 0.0
    for (f1, s1), (f2, s2) in zip(points, points[1:]):
        exponent = _power_law(f1, s1, f2, s2)
        if abs(exponent + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)
    return math.sqrt(total)


def noise_contributions(values):
    """Split ngspice's noise contributions (sqrnoise) into device totals.

    A name whose leading part, cut at a dot or an underscore, is itself listed is
    one term of that device (its 1/f or thermal part) and is left out.
    """
    names = {name for name in values if name.startswith("onoise") and name != "onoise_spectrum"}
    devices = {}
    for name in names:
        cuts = [index for index, letter in enumerate(name) if letter in "._"]
        if not any(name[:cut] in names for cut in cuts):
            devices[name] = values[name]
    if not devices:
        raise ModelError("no device noise contributions")
    return devices


def resistor_share(values):
    """Share of the output noise power from poly resistors, checked against the total."""
    if "onoise_spectrum" not in values:
        raise ModelError("no onoise_spectrum among the noise contributions")
    total = values["onoise_spectrum"]
    devices = noise_contributions(values)
    if not total > 0 or abs(sum(devices.values()) - total) > 0.01 * total:
        raise ModelError(f"device noise sums to {sum(devices.values()):.4g} V^2/Hz, "
                         f"not the total {total:.4g} V^2/Hz")
    return sum(value for name, value in devices.items() if name.startswith("onoise_r.")) / total


# parameters of one corner, as the bench writes them

class Parameters:
    """Block-run figures of one corner: unit devices, EA offset, lift, threshold and comparator.

    Lists named after temperatures run over every temperature of the unit runs, and
    those of the comparator and threshold over the two ends only. A seeds list holds
    a value for each mismatch seed.
    """

    FIELDS = ("corner", "vdd", "temperatures", "currents", "vbe_one", "vbe_eight", "r_unit",
              "r1_trim", "r4_trim", "curv_current", "ea_offset", "bias_current", "ends",
              "comparator_offset", "seeds", "ea_offset_seeds", "comparator_offset_seeds",
              "vcmp_seeds")

    def __init__(self, **fields):
        missing = [name for name in self.FIELDS if name not in fields]
        if missing:
            raise ModelError(f"model parameters lack {', '.join(missing)}")
        self.__dict__.update({name: fields[name] for name in self.FIELDS})
        count = len(self.temperatures)
        for name in ("vbe_one", "vbe_eight", "r_unit", "r1_trim", "r4_trim", "curv_current",
                     "ea_offset", "bias_current"):
            if len(getattr(self, name)) != count:
                raise ModelError(f"model parameter {name} has {len(getattr(self, name))} "
                                 f"entries for {count} temperatures")
        if len(self.ea_offset_seeds) != count:
            raise ModelError(f"model parameter ea_offset_seeds has {len(self.ea_offset_seeds)} "
                             f"rows for {count} temperatures")
        for name in ("comparator_offset", "comparator_offset_seeds", "vcmp_seeds"):
            if len(getattr(self, name)) != len(self.ends):
                raise ModelError(f"model parameter {name} does not match the end temperatures")
        for name in ("ea_offset_seeds", "comparator_offset_seeds", "vcmp_seeds"):
            if any(len(row) != len(self.seeds) for row in getattr(self, name)):
                raise ModelError(f"model parameter {name} does not have one value a seed")
        for end in self.ends:
            if end not in self.temperatures:
                raise ModelError(f"end temperature {end:g} C is not among the unit runs")
        self.units = [UnitDevices(temperature, self.currents, one, eight, r_unit, r1_trim, r4_trim)
                      for temperature, one, eight, r_unit, r1_trim, r4_trim
                      in zip(self.temperatures, self.vbe_one, self.vbe_eight, self.r_unit,
                             self.r1_trim, self.r4_trim)]
        self.lift = CurvatureLift(self.temperatures, self.curv_current)

    def index(self, temperature):
        for index, value in enumerate(self.temperatures):
            if abs(value - temperature) < 1e-6:
                return index
        raise ModelError(f"no unit run at {temperature:g} C")

    def core(self, temperature, offset=None):
        """Core and lift at one temperature, with the nominal EA offset unless one is given."""
        index = self.index(temperature)
        return solve_core(self.units[index], self.ea_offset[index] if offset is None else offset,
                          lift_current=self.lift.current(temperature))

    def vcmp(self, temperature):
        index = self.index(temperature)
        return threshold(self.units[index], self.bias_current[index])

    def save(self, path):
        Path(path).write_text(json.dumps({name: getattr(self, name) for name in self.FIELDS},
                                         indent=1) + "\n")

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ModelError(f"{path}: no such file")
        try:
            fields = json.loads(path.read_text())
        except json.JSONDecodeError as problem:
            raise ModelError(f"{path}: not JSON ({problem})") from None
        if not isinstance(fields, dict):
            raise ModelError(f"{path}: not a table of parameters")
        try:
            return cls(**fields)
        except (ModelError, TypeError) as problem:
            raise ModelError(f"{path}: {problem}") from None
