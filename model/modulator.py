# ----------------------------------------------------------------------------
# modulator.py  Incremental CIFF modulator with unit selection and decimator
# ----------------------------------------------------------------------------

import argparse
import math
import sys
import time
from dataclasses import dataclass

import numpy as np

from model import dac as dacs
from model import selection

SCHEMES = ("fixed", "dwa", "shaping", "weighted", "calibration", "two-phase")
STARTS  = ("previous", "input")

# kT/C of four units on each half, differential, for each sample
NOISE_UV = 180.0
VREF     = 0.9


class ModelError(ValueError):
    """Loop or run settings the model cannot be run with."""


# ---- Loop -------------------------------------------------------------------

# best loops found, products (1.5, 0.75, 0.1875) and (1.5, 0.5)
GAINS       = {3: (0.5, 1.0, 0.5), 2: (0.5, 1.0)}
FEEDFORWARD = {3: (3.0, 1.5, 0.75), 2: (3.0, 1.0)}


@dataclass
class Loop:
    """CIFF loop of Design Techniques for Low Power ADCs, Section 4.1.

    Every integrator is delaying, x_i(n+1) = x_i(n) + k_i x_(i-1)(n) + b_i u(n)
    with x_0 = -d, and the quantizer reads b_(L+1) u(n) + sum f_i x_i(n) in
    the same cycle. This is the timing under which the triple sum of Section
    2.2, equation (2-1), holds. The feed-in gains b are the delta-sigma
    toolbox's b vector. The default b = (k1, 0, ..., 0, 1) takes the input
    into the first integrator on the DAC's own units and straight into the
    quantizer, which gives an STF of 1.
    """
    order: int = 3
    gains: tuple = None
    feedforward: tuple = None
    feedin: tuple = None
    levels: int = 5
    cycles: int = 100
    gain_db: float = 70.0
    feedback: float = 0.5
    residue: bool = True
    residue_gain: float = 1 / 1.2

    def __post_init__(self):
        if self.order not in (2, 3):
            raise ModelError(f"loop order {self.order} is not 2 or 3")
        self.gains = tuple(float(k) for k in (self.gains or GAINS[self.order]))
        self.feedforward = tuple(float(f) for f in (self.feedforward or FEEDFORWARD[self.order]))
        if len(self.gains) != self.order or len(self.feedforward) != self.order:
            raise ModelError(f"a loop of order {self.order} needs {self.order} gains and feed-forward gains")
        if not all(math.isfinite(v) and v > 0 for v in self.gains + self.feedforward):
            raise ModelError("gains and feed-forward gains must be positive and finite")
        if self.levels < 2:
            raise ModelError("the quantizer needs at least 2 levels")
        if self.cycles <= self.order:
            raise ModelError(f"a conversion needs more than {self.order} cycles")
        if self.feedin is None:
            self.feedin = (self.gains[0],) + (0.0,) * (self.order - 1) + (1.0,)
        self.feedin = tuple(float(b) for b in self.feedin)
        if len(self.feedin) != self.order + 1:
            raise ModelError(f"a loop of order {self.order} needs {self.order + 1} feed-in gains, "
                             f"not {len(self.feedin)}")
        if not all(math.isfinite(b) for b in self.feedin):
            raise ModelError("feed-in gains must be finite")
        if not self.signal() > 0:
            raise ModelError("the feed-in gains leave the input no positive DC gain")
        if not 0 < self.feedback <= 1 or not self.gain_db > 0:
            raise ModelError("the first integrator needs a gain above 0 dB and a feedback factor in (0, 1]")
        if not self.residue_gain > 0:
            raise ModelError("the residue gain must be positive")

    @property
    def units(self):
        return self.levels - 1

    @property
    def step(self):
        return 2 / self.units

    def weights(self):
        """CoI weight of each cycle's code, C(M-1-n, L-1).

        Equation (2-1) counts d(k) once for every k < l < m < M, so the last
        L - 1 codes of a conversion carry no weight.
        """
        return np.array([math.comb(self.cycles - 1 - n, self.order - 1)
                         for n in range(self.cycles)], dtype=np.int64)

    def total(self):
        return math.comb(self.cycles, self.order)

    def signal(self):
        """Weight of a DC input in the CoI sum, C(M, L) with the default feed-in.

        The input through b_i adds b_i / (k1..ki) C(M, L-i+1) to the sum that
        the codes balance, so the decimator divides by this weight to keep a
        DC gain of 1, and the residue is read against it.
        """
        return sum(b / math.prod(self.gains[:i + 1]) * math.comb(self.cycles, self.order - i)
                   for i, b in enumerate(self.feedin[:-1]))

    def bound(self):
        """6 / (M(M-1)(M-2)) for order 3, 2 / (M(M-1)) for order 2, in Vref."""
        return 1 / self.total()

    def product(self):
        return math.prod(self.gains)

    def leakage(self):
        """Pole and gain of the first integrator with a finite OTA gain A.

        From the charge balance of the integration phase, the pole is
        (1 + 1/A) / (1 + 1/(A beta)) and the gain k1 / (1 + 1/(A beta)). This
        takes every summing-node capacitance other than the integration
        capacitor as cleared in sampling, which gives the larger leakage.
        """
        if math.isinf(self.gain_db):
            return 1.0, self.gains[0]
        gain = 10 ** (self.gain_db / 20)
        settle = 1 + 1 / (gain * self.feedback)
        return (1 + 1 / gain) / settle, self.gains[0] / settle


def quantize(y, units):
    """Units at the positive reference, thresholds midway between the levels.

    The levels are -1 to 1 Vref in steps of 2/units, and an input exactly on
    a threshold takes the upper level. The thresholds are read on the
    unscaled sum, with the passive adder's scaling of Design Techniques for
    Low Power ADCs, Section 4.5, folded into the reference string. Codes are
    kept as floats.
    """
    code = np.floor(y * (units / 2) + (units / 2 + 0.5))
    return np.clip(code, 0, units, out=code)


# ---- Conversion -------------------------------------------------------------

@dataclass
class Conversion:
    output: np.ndarray
    usage: np.ndarray
    last: np.ndarray
    largest_step: float = 0.0
    integrator_output: float = 0.0
    quantizer_input: float = 0.0
    residue_input: float = 0.0
    selection_state: float = 0.0
    selection_bits: int = 0


def thermometer(count, units, inputs):
    """Signs of a selection with units 0 to count - 1 positive, one column an input."""
    if not 0 <= count <= units:
        raise ModelError(f"previous code {count} is not 0 to {units} units")
    signs = np.where(np.arange(units) < count, 1.0, -1.0)
    return np.repeat(signs[:, None], inputs, axis=1)


def convert(loop, dac, inputs, scheme="fixed", previous=0, start="previous", split=90,
            correction=None, noise=0.0, seed=0, charge=None, direct=None, logic=None):
    """One conversion of every input at once, outputs in Vref.

    previous is the number of units (thermometer from unit 0) at the positive
    reference in the previous conversion's last cycle, or an array of signs,
    one row a unit and one column an input. start "input" reads RST as held
    through the first sampling phase, which clears the coupling charge of the
    step from the previous reference to the input, so the first cycle sees
    the step from the input to its own reference instead.
    """
    inputs = np.atleast_1d(np.asarray(inputs, dtype=float))
    count, units = len(inputs), loop.units
    if dac.units != units:
        raise ModelError(f"{loop.levels} levels need {units} units, the DAC has {dac.units}")
    if start not in STARTS:
        raise ModelError(f"start {start!r} is not one of {', '.join(STARTS)}")
    weight, coupling = dac.pair(), dac.coupling()
    coupled = bool(np.any(coupling))
    coi = loop.weights().astype(float)
    alpha, gain = loop.leakage()
    gains, feedforward, feedin = loop.gains, np.array(loop.feedforward), loop.feedin
    signal = loop.signal()

    if logic is None:
        name = "fixed" if scheme in ("calibration", "two-phase") else scheme
        if name not in selection.SCHEMES:
            raise ModelError(f"scheme {scheme!r} is not one of {', '.join(SCHEMES)}")
        logic = selection.SCHEMES[name](units, count, coi)
    phase = split if scheme == "two-phase" else 0
    if not 0 <= phase <= loop.cycles:
        raise ModelError(f"two-phase split {phase} is outside 0 to {loop.cycles} cycles")

    # The input shares the first integrator's summing node with the DAC, so
    # b1 scales its charge and the OTA's finite gain acts on both alike.
    if charge is None:
        charge = inputs * (weight.sum() / units) * (feedin[0] / gains[0])
    else:
        charge = np.broadcast_to(charge, (count,))
    direct = inputs * feedin[-1] if direct is None else np.broadcast_to(direct, (count,))
    if start == "input":
        before = np.broadcast_to(inputs, (units, count))
    elif isinstance(previous, (int, np.integer)):
        before = thermometer(int(previous), units, count)
    else:
        before = np.asarray(previous, dtype=float)
        if before.shape != (units, count):
            raise ModelError(f"previous signs need the shape {(units, count)}")
    generator = np.random.default_rng(seed) if noise else None

    state = np.zeros((loop.order, count))
    total = np.zeros(count)
    usage = np.zeros((units, count))
    high, low = np.full(count, -np.inf), np.full(count, np.inf)
    step = output = 0.0

    for cycle in range(loop.cycles):
        y = direct + feedforward @ state
        np.maximum(high, y, out=high)
        np.minimum(low, y, out=low)

        # Single-bit first phase of the two-phase DAC of A High Resolution
        # Multi-Bit Incremental Converter Insensitive to DAC Mismatch Error,
        # Section III.B. A 5-level code has no plain MSB, so the sign of the
        # quantizer input is taken, with every unit on one reference.
        if cycle < phase:
            code = np.where(y >= 0, float(units), 0.0)
        else:
            code = quantize(y, units)
        signs = 2.0 * logic.choose(code, cycle) - 1.0

        drive = charge - weight @ signs / units
        step = max(step, float(drive.max()), float(-drive.min()))
        # The coupling charge of both phases lands in this cycle's update.
        if coupled:
            drive -= coupling @ (signs - before) / units
        before = signs
        if generator is not None:
            drive += noise * generator.standard_normal(count)

        for i in range(loop.order - 1, 0, -1):
            state[i] += gains[i] * state[i - 1]
            if feedin[i]:
                state[i] += feedin[i] * inputs
        state[0] *= alpha
        state[0] += gain * drive
        output = max(output, float(state[0].max()), float(-state[0].min()))

        total += coi[cycle] * (code * loop.step - 1)
        usage += coi[cycle] * signs

    result = total / signal
    residue_input = 0.0
    if loop.residue:
        # The gain 1/1.2 is read as applying to the last integrator over
        # k1..kL, the CoI residue in units of 1/signal (the bound with the
        # default feed-in), so the quantizer's half step leaves at most 0.3.
        reading = state[-1] * (loop.residue_gain / loop.product())
        residue_input = float(np.abs(reading).max())
        result += (quantize(reading, units) * loop.step - 1) / loop.residue_gain * (1 / signal)
    if correction is not None:
        result += np.asarray(correction) @ usage / units / signal

    quantizer = max(float(high.max()), float(-low.min()))
    return Conversion(result, usage, before, step, output, quantizer, residue_input,
                      logic.largest, logic.bits())


# ---- Calibration ------------------------------------------------------------

def calibrate(loop, dac, noise, repeats=1, seed=0, previous=0, start="previous", limit=None):
    """Unit errors found by equation solving, Design Techniques for Low Power ADCs, 3.2.

    Each pointer of the log shifter makes one conversion of the calibration
    capacitor's Vref/4 (input at common mode, so the quantizer's direct path
    sees zero), with kT/C noise in every sample. Every code is kept, not only
    the two of equation (3-2), so each conversion gives one row of weighted
    unit usage and (3-8) is solved by least squares. The calibration capacitor
    is taken as the mean unit, and the mean of the solution is removed, since
    the input shares the units.
    """
    units = loop.units
    pointer = np.tile(np.arange(units), repeats)
    count = len(pointer)
    logic = selection.Held(units, pointer)
    quarter = 1 / units
    run = convert(loop, dac, np.zeros(count), scheme="fixed", previous=previous, start=start,
                  noise=noise, seed=seed, charge=quarter, direct=0.0, logic=logic)
    # The calibration charge enters through k1 like the DAC, not through the
    # input's feed-in, so the output is taken back to the weight C(M, L).
    rows = run.usage.T / units / loop.total()
    output = run.output * (loop.signal() / loop.total())
    solution = np.linalg.lstsq(rows, quarter - output, rcond=None)[0]
    solution -= solution.mean()
    if limit is not None:
        solution = np.clip(solution, -limit, limit)
    return solution


# ---- Evaluation -------------------------------------------------------------

def worst(inputs, errors):
    """Largest |error| and the input where it occurs, first one on a tie."""
    index = int(np.argmax(np.abs(errors)))
    return float(abs(errors[index])), float(inputs[index])


def grids(span, points):
    """The dense grid over plus and minus span and the grid of its midpoints."""
    if points < 2:
        raise ModelError("a grid needs at least 2 points")
    main = np.linspace(-span, span, points)
    return main, main[:-1] + (main[1] - main[0]) / 2


@dataclass
class Settings:
    """Run settings. Noise enters calibration conversions only, since the
    bound applies to the noiseless model."""
    scheme: str = "fixed"
    span: float = 0.8
    points: int = 20001
    previous: object = "worst"
    start: str = "previous"
    split: int = 90
    noise: float = NOISE_UV * 1e-6 / VREF
    repeats: int = 1
    seed: int = 0
    limit: float = None


def _correction(loop, dac, settings):
    if settings.scheme != "calibration":
        return None, {}
    begun = time.perf_counter()
    found = calibrate(loop, dac, settings.noise, settings.repeats, settings.seed,
                      0 if settings.previous == "worst" else settings.previous,
                      settings.start, settings.limit)
    spent = time.perf_counter() - begun
    error = float(np.abs(found - (dac.pair() - 1)).max())
    return found, {"calibration_error": error, "calibration_time_s": spent}


def _previous(loop, dac, settings):
    if settings.previous != "worst":
        return [settings.previous]
    if settings.start == "input" or not np.any(dac.coupling()):
        return [0]
    return list(range(loop.units + 1))


def evaluate(loop, dac, settings=None):
    """Worst DC conversion error over both grids and the loop's extremes."""
    settings = settings or Settings()
    if settings.scheme not in SCHEMES:
        raise ModelError(f"scheme {settings.scheme!r} is not one of {', '.join(SCHEMES)}")
    main, offset = grids(settings.span, settings.points)
    inputs = np.concatenate([main, offset])
    correction, figures = _correction(loop, dac, settings)

    candidates = _previous(loop, dac, settings)
    errors, times = [], []
    extremes = {"largest_step": 0.0, "integrator_output": 0.0, "quantizer_input": 0.0,
                "residue_input": 0.0, "selection_state": 0.0, "selection_bits": 0}
    for previous in candidates:
        begun = time.perf_counter()
        run = convert(loop, dac, inputs, settings.scheme, previous, settings.start,
                      settings.split, correction)
        times.append(time.perf_counter() - begun)
        errors.append(inputs - run.output)
        for name in extremes:
            extremes[name] = max(extremes[name], getattr(run, name))
    errors = np.stack(errors)
    table = np.broadcast_to(inputs, errors.shape)

    bound = loop.bound()
    first = len(main)
    error, where = worst(table.ravel(), errors.ravel())
    figures.update({
        "bound_vref": bound,
        "error_ratio": error / bound,
        "worst_input_vref": where,
        **({"worst_previous_units": candidates[int(np.argmax(np.abs(errors).max(axis=1)))]}
           if len(candidates) > 1 else {}),
        "error_ratio_main": worst(table[:, :first].ravel(), errors[:, :first].ravel())[0] / bound,
        "error_ratio_offset": worst(table[:, first:].ravel(), errors[:, first:].ravel())[0] / bound,
        **extremes,
        "run_time_s": sum(times) / len(times),
    })
    return figures


def sine(loop, dac, settings=None, amplitude=None, samples=4096, periods=127):
    """SNDR of a sampled sine, one conversion a sample, coherent bins.

    With coupling, a second pass takes each sample's previous selection from
    the conversion before it.
    """
    settings = settings or Settings()
    amplitude = settings.span if amplitude is None else amplitude
    inputs = amplitude * np.sin(2 * np.pi * periods * np.arange(samples) / samples)
    correction, _ = _correction(loop, dac, settings)
    previous = 0 if settings.previous == "worst" else settings.previous
    run = convert(loop, dac, inputs, settings.scheme, previous, settings.start,
                  settings.split, correction)
    if np.any(dac.coupling()) and settings.start == "previous":
        run = convert(loop, dac, inputs, settings.scheme, np.roll(run.last, 1, axis=1),
                      settings.start, settings.split, correction)
    spectrum = np.abs(np.fft.rfft(run.output)) ** 2
    signal = spectrum[periods]
    rest = spectrum[1:].sum() - signal
    return 10 * math.log10(signal / rest)


def judge(figures, max_ratio=None, max_step=None):
    """Failures of the figures against the given limits."""
    failures = []
    if max_ratio is not None and not figures["error_ratio"] <= max_ratio:
        failures.append(f"error_ratio {figures['error_ratio']:.6g} is above {max_ratio:g}")
    if max_step is not None and not figures["largest_step"] <= max_step:
        failures.append(f"largest_step {figures['largest_step']:.6g} Vref is above {max_step:g}")
    return failures


# ---- Command line -----------------------------------------------------------

def _numbers(text):
    try:
        return tuple(float(v) for v in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of numbers") from None


def _previous_option(text):
    if text == "worst":
        return text
    try:
        return int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a unit count or worst") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.modulator",
                                     description="Incremental modulator model, DC error and SNDR.")
    parser.add_argument("--order", type=int, default=3, choices=(2, 3))
    parser.add_argument("--gains", type=_numbers, help="integrator gains k, comma separated")
    parser.add_argument("--feedforward", type=_numbers, help="feed-forward gains f, comma separated")
    parser.add_argument("--feedin", type=_numbers,
                        help="input feed-in gains b, one for each integrator and the quantizer")
    parser.add_argument("--levels", type=int, default=5, help="quantizer levels")
    parser.add_argument("--cycles", type=int, default=100, help="cycles M of a conversion")
    parser.add_argument("--span", type=float, default=0.8, help="input range, plus and minus, in Vref")
    parser.add_argument("--points", type=int, default=20001, help="inputs of the dense grid")
    parser.add_argument("--gain-db", type=float, default=70.0, help="first integrator's OTA gain, inf for ideal")
    parser.add_argument("--feedback", type=float, default=0.5, help="feedback factor of the first integrator")
    parser.add_argument("--decimator", choices=("coi", "residue"), default="residue")
    parser.add_argument("--scheme", choices=SCHEMES, default="fixed")
    parser.add_argument("--split", type=int, default=90, help="single-bit cycles of the two-phase DAC")
    parser.add_argument("--weights", help="TOML of both halves, or an extracted dac_array netlist")
    parser.add_argument("--coupling-af", type=float,
                        help="bottom-plate to summing-node coupling of every capacitor, with ideal units")
    parser.add_argument("--unit-ff", type=float, default=133.0, help="unit capacitor with --coupling-af")
    parser.add_argument("--sigma", type=float, default=0.0, help="unit sigma of one Monte Carlo draw")
    parser.add_argument("--seed", type=int, default=1, help="seed of the draw and of calibration noise")
    parser.add_argument("--previous", type=_previous_option, default="worst",
                        help="units positive in the previous conversion's last cycle, or worst")
    parser.add_argument("--start", choices=STARTS, default="previous",
                        help="first cycle's coupling from the previous code or from the input")
    parser.add_argument("--noise-uv", type=float, default=NOISE_UV, help="calibration noise a sample, uV rms")
    parser.add_argument("--vref", type=float, default=VREF, help="Vref in volts, for the noise")
    parser.add_argument("--repeats", type=int, default=1, help="calibration conversions for each pointer")
    parser.add_argument("--limit", type=float, help="calibration correction range, plus and minus")
    parser.add_argument("--no-sine", action="store_true", help="skip the sine conversion")
    parser.add_argument("--max-ratio", type=float, help="largest error_ratio that passes")
    parser.add_argument("--max-step", type=float, help="largest |u - d| in Vref that passes")
    args = parser.parse_args(argv)

    try:
        if args.points < 20001:
            raise ModelError(f"{args.points} inputs under-sample the error, at least 20001 are needed")
        loop = Loop(args.order, args.gains, args.feedforward, args.feedin, args.levels, args.cycles,
                    args.gain_db, args.feedback, args.decimator == "residue")
        if args.weights and args.coupling_af is not None:
            raise ModelError("--coupling-af goes with ideal units, not with --weights")
        if args.weights:
            dac = dacs.read(args.weights, loop.units)
        else:
            coupling = (args.coupling_af or 0.0) * 1e-3 / args.unit_ff
            dac = dacs.ideal(loop.units, coupling)
        if args.sigma:
            dac = dacs.draw(args.sigma, args.seed, dac)
        settings = Settings(args.scheme, args.span, args.points, args.previous, args.start,
                            args.split, args.noise_uv * 1e-6 / args.vref, args.repeats,
                            args.seed, args.limit)
        figures = evaluate(loop, dac, settings)
        if not args.no_sine:
            figures["sndr_db"] = sine(loop, dac, settings)
    except (ModelError, dacs.DacError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    failures = judge(figures, args.max_ratio, args.max_step)
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
