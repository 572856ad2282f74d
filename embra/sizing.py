"""Mismatch of the unit source device, after the thesis, section III.4.5.2.

Each unit source is its nominal current plus an error E_K from mismatch of the
transconductance factor beta, the threshold and lambda (eq. 3.13). Linearised
about the nominal device,

    dI/I = dB/B - (gm/I) dVth + dlambda Vds / (1 + lambda Vds),

where gm/I comes from a nominal simulation, which is how we read the 2/(Vgs - Vth)
of eq. 3.13 in weak inversion. The three standard deviations follow Pelgrom's law,
sigma = A / sqrt(W L), and we fit A_vth, A_beta and A_lambda from a fixed-seed
Monte Carlo of device pairs run by ngspice with the kit's models.
"""

import math
import os
import re
import shutil
import tempfile
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from embra import process, tech
from embra.params import read_toml

DEVICE = tech.DEVICES["nfet"]["model"]
LEAST_W = tech.DEVICES["nfet"]["min_w"] / 1000
LEAST_L = tech.DEVICES["nfet"]["min_l"] / 1000

# The kit's nfet_01v8 models stop at L = 20.2 um.
MOST_L = 20.0
GRID = 0.01
CORNERS = ("tt", "ss", "ff", "sf", "fs")

NGSPICE = "ngspice"
PARALLEL_RUNS = 2
WALL_LIMIT = 900

# The kit's models need ngspice's HSPICE compatibility, and skipping model checks loads them faster.
SPICE_INIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

UNIT_CURRENT = 1e-6
UNIT_VDS = 0.2
UNIT_RATIO = 8 / 6
GATE_STEP = 1e-3
DRAIN_STEP = 1e-3
NULLOR_GAIN = 1e5

FIT_SIZES = ((2.0, 2.0), (6.0, 3.0), (10.0, 6.4))
FIT_SEEDS = (1001, 1002, 1003)
FIT_PAIRS = 300
STRONG_VGS = 1.2
FIT_DRAINS = (0.9, 1.8)
CHECK_SIZE = (8.0, 6.0)
CHECK_SEED = 2001
CHECK_SAMPLES = 40

CONFIRM_ROUNDS = 4

COEFFICIENT_KEYS = ("a_vth_mv_um", "a_beta_pct_um", "a_lambda_um_per_v")


class SimulationError(Exception):
    pass


class CoefficientError(Exception):
    pass


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Conditions:
    corner: str = "tt"
    temperature: float = 27.0
    supply: float = 1.8


NOMINAL = Conditions()


# ngspice runner

_run_slots = threading.BoundedSemaphore(PARALLEL_RUNS)

VALUE = re.compile(r"^([@A-Za-z_][\w.#()\[\]@:]*) = (\S+)$")
SECTION = re.compile(r"^@ (\w+)$")
FAILURE = re.compile(
    r"^\s*(error|fatal)\b|singular matrix|iteration limit reached|simulation\(s\) aborted"
    r"|timestep too small|no convergence",
    re.IGNORECASE,
)


def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = os.path.join(root, tech.KIT, "libs.tech", "combined", "sky130.lib.spice")
    if not os.path.isfile(path):
        raise SimulationError(f"{path} is missing")
    return path


def check_conditions(conditions):
    if conditions.corner not in CORNERS:
        raise SimulationError(f"corner '{conditions.corner}' is not one of {', '.join(CORNERS)}")
    if not finite(conditions.temperature):
        raise SimulationError(f"temperature {conditions.temperature!r} is not a number of degrees C")
    if not finite(conditions.supply) or conditions.supply <= 0:
        raise SimulationError(f"supply {conditions.supply!r} is not a positive voltage")


def run_deck(circuit, control, expect, conditions=NOMINAL, mismatch=False, seed=None,
             models=True, program=NGSPICE, folder=None):
    """Run one deck in batch mode on one thread and return the numbers it printed.

    The control lines print `name = value` lines; an `echo @ NAME` line makes the
    names after it NAME/name. Every name in expect must be printed once as a finite
    number, or the run fails. A folder keeps the deck; without one it goes in a
    temporary folder of its own.
    """
    lines = deck_header(conditions, mismatch, seed, models)
    lines.append("vsupply vdd 0 {vdd}")
    lines += list(circuit)
    lines += [".control", "set numdgt=12", *control, ".endc", ".end"]
    return run_text("\n".join(lines) + "\n", expect, program, folder)


def deck_header(conditions=NOMINAL, mismatch=False, seed=None, models=True):
    """The first lines of a deck: title, the kit's models, temperature, seed and the supply as {vdd}."""
    check_conditions(conditions)
    if mismatch and seed is None:
        raise SimulationError("a mismatch run needs a fixed seed")
    if seed is not None and (not isinstance(seed, int) or isinstance(seed, bool) or not 0 < seed < 2**31):
        raise SimulationError(f"seed {seed!r} is not a positive whole number under 2**31")

    lines = ["* embra sizing deck"]
    if models:
        section = conditions.corner + ("_mm" if mismatch else "")
        lines.append(f'.lib "{kit_library()}" {section}')
    lines.append(f".temp {conditions.temperature}")
    lines.append(f".param vdd = {conditions.supply}")

    # ngspice seeds the kit's AGAUSS draws from this option. A rndseed set in .spiceinit
    # leaves them different on every run.
    if seed is not None:
        lines.append(f".options seed={seed}")

    # ngspice's own iteration counts bound every operating point.
    lines.append(".options itl1=100 itl2=50 gminsteps=10 srcsteps=10")
    return lines


def run_text(deck, expect, program=NGSPICE, folder=None):
    """Run a whole deck in batch mode on one thread and return the numbers it printed."""
    executable = shutil.which(program)
    if executable is None:
        raise SimulationError(f"{program} is not on PATH")
    if folder is None:
        with tempfile.TemporaryDirectory(prefix="embra-ngspice-") as temporary:
            output = run_in(executable, deck, temporary)
    else:
        os.makedirs(folder, exist_ok=True)
        output = run_in(executable, deck, folder)
    return read_values(output, expect)


def run_in(executable, deck, folder):
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write(deck)
    write_spice_init(folder)
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    # The iteration counts bound the run; the wall limit is only a last resort.
    with _run_slots:
        try:
            returncode, stdout, stderr = process.run([executable, "-b", "deck.sp"], folder, WALL_LIMIT, environment)
        except process.ProcessError as error:
            raise SimulationError(str(error)) from None

    reason = failure(returncode, stdout, stderr)
    if reason:
        raise SimulationError(reason)
    return stdout


def write_spice_init(folder):
    """ngspice reads .spiceinit from the folder it runs in before the one in HOME."""
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICE_INIT)


def failure(returncode, stdout, stderr):
    """Why a finished ngspice run failed, or None."""
    if returncode != 0:
        return f"ngspice ended with exit {returncode}: {first_failure(stderr + stdout)}"
    for line in (stderr + "\n" + stdout).splitlines():
        if FAILURE.search(line):
            return f"ngspice reported '{line.strip()}'"
    return None


def first_failure(text):
    for line in text.splitlines():
        if FAILURE.search(line):
            return line.strip()
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else "no output"


def read_values(output, expect):
    values = {}
    prefix = ""
    for line in output.splitlines():
        line = line.strip()
        section = SECTION.match(line)
        if section:
            prefix = section[1] + "/"
            continue
        match = VALUE.match(line)
        if not match:
            continue
        name = prefix + match[1]
        if name in values:
            raise SimulationError(f"ngspice printed {name} twice")
        try:
            values[name] = float(match[2])
        except ValueError:
            raise SimulationError(f"ngspice printed {name} = {match[2]}, which is not a number") from None
    for name in expect:
        if name not in values:
            raise SimulationError(f"ngspice printed no value for {name}")
        if not math.isfinite(values[name]):
            raise SimulationError(f"ngspice printed {name} = {values[name]}")
    return values


def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def device(name, drain, gate, w, l):
    return f"x{name} {drain} {gate} 0 0 {DEVICE} w={w:.6g} l={l:.6g}"


def check_size(w, l):
    if not (finite(w) and finite(l)) or w < LEAST_W or not LEAST_L <= l <= MOST_L:
        raise SimulationError(f"W = {w!r} um, L = {l!r} um is not a device size of at least {LEAST_W} x {LEAST_L} um with L up to {MOST_L} um")


# nominal operating points

@dataclass(frozen=True)
class Bias:
    """A device, its drain voltage and either its gate voltage or the current that sets it.

    A current sets the gate at set_vds (vds when None), and the device is then read at vds.
    """
    w: float
    l: float
    vds: float
    vgs: float | None = None
    current: float | None = None
    set_vds: float | None = None


@dataclass(frozen=True)
class OperatingPoint:
    w: float
    l: float
    vgs: float
    vds: float
    current: float
    gm_over_i: float
    lambda0: float


def operating_points(biases, conditions=NOMINAL):
    """Nominal gate voltage, current, gm/I and lambda of each bias, from one run."""
    circuit = []
    expect = []
    for index, bias in enumerate(biases):
        check_size(bias.w, bias.l)
        drains = [bias.vds] + ([bias.set_vds] if bias.set_vds is not None else [])
        if not all(finite(value) and DRAIN_STEP < value <= conditions.supply for value in drains):
            raise SimulationError(f"bias {index + 1}: drain voltage outside {DRAIN_STEP} V to the {conditions.supply} V supply")
        if (bias.vgs is None) == (bias.current is None):
            raise SimulationError(f"bias {index + 1}: give either a gate voltage or a current")
        gate = f"g{index}"

        # gate set by a voltage, or by a nullor that holds the current at set_vds
        if bias.vgs is not None:
            if not finite(bias.vgs) or not 0 < bias.vgs <= conditions.supply:
                raise SimulationError(f"bias {index + 1}: gate voltage {bias.vgs!r} is outside 0 V to the supply")
            circuit.append(f"vgate{index} {gate} 0 {bias.vgs:.9g}")
        else:
            if not finite(bias.current) or bias.current <= 0:
                raise SimulationError(f"bias {index + 1}: current {bias.current!r} is not positive")
            set_vds = bias.vds if bias.set_vds is None else bias.set_vds
            circuit += [
                f"iset{index} 0 dset{index} {bias.current:.9g}",
                f"vset{index} rset{index} 0 {set_vds:.9g}",
                f"eset{index} {gate} 0 dset{index} rset{index} {NULLOR_GAIN:g}",
                device(f"set{index}", f"dset{index}", gate, bias.w, bias.l),
            ]

        # the device at its point and one step either side in gate and drain voltage
        circuit += [
            f"vup{index} up{index} {gate} {GATE_STEP:g}",
            f"vdown{index} down{index} {gate} {-GATE_STEP:g}",
        ]
        for name, node, vds in (
            ("centre", gate, bias.vds),
            ("up", f"up{index}", bias.vds),
            ("down", f"down{index}", bias.vds),
            ("high", gate, bias.vds + DRAIN_STEP),
            ("low", gate, bias.vds - DRAIN_STEP),
        ):
            circuit += [f"v{name}d{index} {name}d{index} 0 {vds:.9g}", device(f"{name}{index}", f"{name}d{index}", node, bias.w, bias.l)]
            expect.append(f"i(v{name}d{index})")
        expect.append(f"v({gate})")

    values = run_deck(circuit, ["op", "print " + " ".join(expect)], expect, conditions)

    points = []
    for index, bias in enumerate(biases):
        current = {}
        for name in ("centre", "up", "down", "high", "low"):
            # The drain source delivers the device's current, so ngspice reads it negative.
            current[name] = -values[f"i(v{name}d{index})"]
            if current[name] <= 0:
                raise SimulationError(f"bias {index + 1}: the {name} device carries no current ({current[name]:g} A)")
        gm_over_i = math.log(current["up"] / current["down"]) / (2 * GATE_STEP)
        slope = math.log(current["high"] / current["low"]) / (2 * DRAIN_STEP)
        if slope * bias.vds >= 1:
            raise SimulationError(f"bias {index + 1}: the drain slope {slope:g} /V at {bias.vds} V is no lambda")
        lambda0 = slope / (1 - slope * bias.vds)
        points.append(OperatingPoint(bias.w, bias.l, values[f"v(g{index})"], bias.vds, current["centre"], gm_over_i, lambda0))
    return points


def operating_point(w, l, current=UNIT_CURRENT, vds=UNIT_VDS, conditions=NOMINAL):
    return operating_points([Bias(w, l, vds, current=current)], conditions)[0]


# mismatch pairs

def pair_currents(w, l, points, pairs, seed, conditions=NOMINAL):
    """Currents of pairs of identical devices at each (vgs, vds) point, shape (points, pairs, 2).

    All devices share one gate and one drain source and are read through 0 V sources.
    Each instance draws its own mismatch, so one run holds every pair.
    """
    check_size(w, l)
    if not isinstance(pairs, int) or pairs < 2:
        raise SimulationError(f"{pairs!r} pairs are too few for a sigma")
    if not points:
        raise SimulationError("no bias point to run the pairs at")
    circuit = [f"vgate g 0 {points[0][0]:.9g}", f"vdrain d 0 {points[0][1]:.9g}"]
    names = []
    for index in range(pairs):
        for side in "ab":
            circuit += [f"vs{side}{index} d d{side}{index} 0", device(f"{side}{index}", f"d{side}{index}", "g", w, l)]
            names.append(f"i(vs{side}{index})")

    control = []
    expect = []
    for number, (vgs, vds) in enumerate(points):
        control += [f"alter vgate = {vgs:.9g}", f"alter vdrain = {vds:.9g}", "op", f"echo @ p{number}", "print " + " ".join(names)]
        expect += [f"p{number}/{name}" for name in names]
    values = run_deck(circuit, control, expect, conditions, mismatch=True, seed=seed)

    currents = np.array([values[name] for name in expect]).reshape(len(points), pairs, 2)
    if np.any(currents <= 0):
        raise SimulationError("a device of the pairs carries no current")
    return currents


# the fit

@dataclass(frozen=True)
class Coefficients:
    a_vth: float      # mV um
    a_beta: float     # % um
    a_lambda: float   # um / V


@dataclass(frozen=True)
class SizeFit:
    w: float
    l: float
    seed: int
    pairs: int
    sigma_vth: float      # mV
    sigma_beta: float     # %
    sigma_lambda: float   # 1 / V
    residual_vth: float
    residual_beta: float
    residual_lambda: float


@dataclass(frozen=True)
class Fit:
    coefficients: Coefficients
    sizes: tuple
    conditions: Conditions
    current: float
    bias_vds: float
    strong_vgs: float
    drains: tuple


def separate(log_ratios, points):
    """Each pair's dB/B, dVth (V) and dlambda (1/V) from ln(Ia/Ib) at the points.

    log_ratios has one row per point and one column per pair; points are the nominal
    operating points. Returns three rows in that order, one column per pair.
    """
    matrix = np.array([[1.0, -point.gm_over_i, point.vds / (1 + point.lambda0 * point.vds)] for point in points])
    if matrix.shape[0] < 3 or np.linalg.matrix_rank(matrix) < 3:
        raise SizingError("the bias points do not separate beta, threshold and lambda")
    solution, *_ = np.linalg.lstsq(matrix, np.asarray(log_ratios, dtype=float), rcond=None)
    return solution


def pelgrom(areas, sigmas, name="coefficient"):
    """A of sigma = A / sqrt(area) and the relative residual at each area.

    We fit sigma sqrt(area) to one constant, which is least squares in the relative
    error, so that the smallest size does not outweigh the others.
    """
    scaled = np.asarray(sigmas, dtype=float) * np.sqrt(np.asarray(areas, dtype=float))
    coefficient = float(np.mean(scaled))

    # No spread at all means the pairs drew no mismatch, which is no coefficient to write.
    if not finite(coefficient) or coefficient <= 0:
        raise SizingError(f"the pairs give {name} = {coefficient:g}, not a positive number, so no fit is written")
    return coefficient, tuple(float(value) for value in scaled / coefficient - 1)


def fit(sizes=FIT_SIZES, seeds=FIT_SEEDS, pairs=FIT_PAIRS, conditions=NOMINAL, current=UNIT_CURRENT,
        bias_vds=UNIT_VDS, strong_vgs=STRONG_VGS, drains=FIT_DRAINS):
    """Pelgrom coefficients from one nominal run and one pair run per size."""
    if len(sizes) < 2 or len(seeds) != len(sizes):
        raise SizingError("the fit needs at least two sizes and one seed for each")
    if len(set(seeds)) != len(seeds):
        raise SizingError("every size needs a seed of its own, or the sizes share their draws")
    if len({w * l for w, l in sizes}) != len(sizes):
        raise SizingError("the fit needs sizes of different areas")

    biases = []
    for w, l in sizes:
        for vds in drains:
            biases.append(Bias(w, l, vds, current=current, set_vds=bias_vds))
        for vds in drains:
            biases.append(Bias(w, l, vds, vgs=strong_vgs))
    nominal = operating_points(biases, conditions)
    count = 2 * len(drains)
    per_size = [nominal[index * count:(index + 1) * count] for index in range(len(sizes))]
    for points in per_size:
        if points[0].gm_over_i < 2 * points[-1].gm_over_i:
            raise SizingError(f"gm/I at the two gate biases of {points[0].w} x {points[0].l} um differs by less than a factor of 2")

    def run(index):
        w, l = sizes[index]
        points = per_size[index]
        return pair_currents(w, l, [(point.vgs, point.vds) for point in points], pairs, seeds[index], conditions)

    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        runs = list(pool.map(run, range(len(sizes))))

    sigmas = []
    for currents, points in zip(runs, per_size):
        solution = separate(np.log(currents[:, :, 0] / currents[:, :, 1]), points)
        sigmas.append(np.std(solution, axis=1, ddof=1) / math.sqrt(2))
    sigmas = np.array(sigmas)
    areas = [w * l for w, l in sizes]
    a_beta, residual_beta = pelgrom(areas, sigmas[:, 0] * 100, "a_beta_pct_um")
    a_vth, residual_vth = pelgrom(areas, sigmas[:, 1] * 1000, "a_vth_mv_um")
    a_lambda, residual_lambda = pelgrom(areas, sigmas[:, 2], "a_lambda_um_per_v")

    size_fits = tuple(
        SizeFit(w, l, seeds[index], pairs, float(sigmas[index, 1] * 1000), float(sigmas[index, 0] * 100),
                float(sigmas[index, 2]), residual_vth[index], residual_beta[index], residual_lambda[index])
        for index, (w, l) in enumerate(sizes)
    )
    return Fit(Coefficients(a_vth, a_beta, a_lambda), size_fits, conditions, current, bias_vds, strong_vgs, tuple(drains))


# the coefficient file

def write_coefficients(path, result):
    sizes = result.sizes
    seeds = ", ".join(str(size.seed) for size in sizes)
    names = ", ".join(f"{size.w:g} x {size.l:g}" for size in sizes)
    drains = ", ".join(f"{value:g}" for value in result.drains)
    lines = [
        f"# Generated by embra.sizing.fit_and_write with seeds {seeds} for the sizes {names} um (W x L), {sizes[0].pairs} pairs each.",
        "",
        f'device = "{DEVICE}"',
        f'corner = "{result.conditions.corner}"',
        f"temperature_c = {result.conditions.temperature:g}",
        f"weak_current_a = {result.current:g}",
        f"weak_set_vds_v = {result.bias_vds:g}",
        f"strong_vgs_v = {result.strong_vgs:g}",
        f"drains_v = [{drains}]",
        "",
        "[coefficients]",
        f"a_vth_mv_um = {result.coefficients.a_vth:.6g}",
        f"a_beta_pct_um = {result.coefficients.a_beta:.6g}",
        f"a_lambda_um_per_v = {result.coefficients.a_lambda:.6g}",
    ]
    for size in sizes:
        lines += [
            "",
            "[[size]]",
            f"w = {size.w:g}",
            f"l = {size.l:g}",
            f"seed = {size.seed}",
            f"pairs = {size.pairs}",
            f"sigma_vth_mv = {size.sigma_vth:.6g}",
            f"sigma_beta_pct = {size.sigma_beta:.6g}",
            f"sigma_lambda_per_v = {size.sigma_lambda:.6g}",
            f"residual_vth = {size.residual_vth:.4g}",
            f"residual_beta = {size.residual_beta:.4g}",
            f"residual_lambda = {size.residual_lambda:.4g}",
        ]
    folder = os.path.dirname(os.fspath(path))
    if folder:
        os.makedirs(folder, exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def load_coefficients(path):
    data = read_toml(path, "coefficient file", CoefficientError)
    if data.get("device") != DEVICE:
        raise CoefficientError(f"{path}: the file is not for {DEVICE}")
    table = data.get("coefficients")
    if not isinstance(table, dict):
        raise CoefficientError(f"{path}: no [coefficients] table")
    values = []
    for key in COEFFICIENT_KEYS:
        if key not in table:
            raise CoefficientError(f"{path}: missing coefficient '{key}'")
        value = table[key]
        if not finite(value) or value < 0:
            raise CoefficientError(f"{path}: {key} = {value!r} is not a number of at least 0")
        values.append(float(value))
    if values[0] <= 0:
        raise CoefficientError(f"{path}: a_vth_mv_um must be above 0")
    return Coefficients(*values)


def fit_and_write(path, **options):
    """Run the fit (options as for fit) and write its coefficient file; returns the fit."""
    result = fit(**options)
    write_coefficients(path, result)
    return result


# prediction

def relative_sigma(coefficients, w, l, gm_over_i, vds=0.0, lambda0=0.0):
    """sigma(I)/I of one device of W x L um, as a fraction, from eq. 3.13 linearised."""
    for name, value in (("w", w), ("l", l), ("gm_over_i", gm_over_i)):
        if not finite(value) or value <= 0:
            raise SizingError(f"{name} = {value!r} is not a positive number")
    if not finite(vds) or vds < 0 or not finite(lambda0):
        raise SizingError(f"vds = {vds!r} V and lambda0 = {lambda0!r} /V are not a bias")
    root_area = math.sqrt(w * l)
    vth = coefficients.a_vth * 1e-3 / root_area
    beta = coefficients.a_beta / 100 / root_area
    lam = coefficients.a_lambda / root_area
    return math.sqrt((gm_over_i * vth) ** 2 + beta ** 2 + (lam * vds / (1 + lambda0 * vds)) ** 2)


@dataclass(frozen=True)
class Prediction:
    sigma: float
    point: OperatingPoint


def predict_unit(coefficients, w, l, current=UNIT_CURRENT, vds=UNIT_VDS, conditions=NOMINAL):
    point = operating_point(w, l, current, vds, conditions)
    return Prediction(relative_sigma(coefficients, w, l, point.gm_over_i, vds, point.lambda0), point)


@dataclass(frozen=True)
class DirectRun:
    sigma: float
    ratios: tuple


def direct_sigma(point, samples=CHECK_SAMPLES, seed=CHECK_SEED, conditions=NOMINAL):
    """sigma(I)/I of one device from pairs at its operating point: sigma of Ia/Ib over sqrt(2)."""
    currents = pair_currents(point.w, point.l, [(point.vgs, point.vds)], samples, seed, conditions)
    ratios = currents[0, :, 0] / currents[0, :, 1]
    return DirectRun(float(np.std(ratios, ddof=1) / math.sqrt(2)), tuple(float(value) for value in ratios))


# the unit choice

@dataclass(frozen=True)
class UnitChoice:
    w: float
    l: float
    sigma: float
    point: OperatingPoint


def grid_up(value):
    # Rounding to 1e-6 first keeps 8.000000001 from becoming 8.01.
    return math.ceil(round(value / GRID, 6)) * GRID


def size_for(area, ratio):
    w = max(grid_up(math.sqrt(area * ratio)), grid_up(LEAST_W))
    l = max(grid_up(math.sqrt(area / ratio)), grid_up(LEAST_L))
    return round(w, 2), round(l, 2)


def unit_sweep(current=UNIT_CURRENT, ratio=UNIT_RATIO, vds=UNIT_VDS, conditions=NOMINAL):
    """Nominal operating points of units of one W/L, from the kit's least area up to L = 20 um, doubling."""
    if not finite(ratio) or ratio <= 0:
        raise SizingError(f"W/L = {ratio!r} is not a positive ratio")
    if not finite(current) or current <= 0:
        raise SizingError(f"unit current {current!r} A is not positive")
    least_area = max(LEAST_W ** 2 / ratio, LEAST_L ** 2 * ratio)
    most_area = MOST_L ** 2 * ratio
    if most_area < least_area:
        raise SizingError(f"W/L = {ratio:g} needs L over {MOST_L} um at the least width")
    areas = [least_area]
    while areas[-1] * 2 < most_area:
        areas.append(areas[-1] * 2)
    areas.append(most_area)
    biases = [Bias(math.sqrt(area * ratio), math.sqrt(area / ratio), vds, current=current) for area in areas]
    return tuple(operating_points(biases, conditions))


def choose_unit(coefficients, target, current=UNIT_CURRENT, ratio=UNIT_RATIO, vds=UNIT_VDS, conditions=NOMINAL, sweep=None):
    """A unit of the given W/L, of about the least area whose predicted sigma(I)/I is at most target.

    coefficients is a Coefficients or the path of a coefficient file; target is a
    fraction (0.012 for 1.2 %). The area comes from the sweep (unit_sweep's, run here
    when None), and W and L are each rounded up to the 10 nm grid and confirmed by a
    run of their own.
    """
    if not isinstance(coefficients, Coefficients):
        coefficients = load_coefficients(coefficients)
    if not finite(target) or target <= 0:
        raise SizingError(f"target sigma {target!r} is not a positive fraction")
    if sweep is None:
        sweep = unit_sweep(current, ratio, vds, conditions)
    for point in sweep:
        if abs(point.w / point.l / ratio - 1) > 1e-9 or point.vds != vds or abs(point.current / current - 1) > 1e-3:
            raise SizingError(f"the sweep holds {point.w:g} x {point.l:g} um at {point.current:g} A and {point.vds:g} V, not this unit")

    areas = [point.w * point.l for point in sweep]
    sigmas = [relative_sigma(coefficients, point.w, point.l, point.gm_over_i, vds, point.lambda0) for point in sweep]
    if target < sigmas[-1]:
        raise SizingError(f"target {target:.4g} needs L over {MOST_L} um (sigma {sigmas[-1]:.4g} there)")
    if target >= sigmas[0]:
        area = areas[0]
    else:
        for index in range(1, len(areas)):
            if sigmas[index] <= target:
                break
        low, high = math.log(sigmas[index - 1]), math.log(sigmas[index])
        share = (low - math.log(target)) / (low - high)
        area = areas[index - 1] * (areas[index] / areas[index - 1]) ** share

    # the rounded size, confirmed by a run of its own
    w, l = size_for(area, ratio)
    for _ in range(CONFIRM_ROUNDS):
        if l > MOST_L:
            raise SizingError(f"target {target:.4g} needs L over {MOST_L} um")
        point = operating_point(w, l, current, vds, conditions)
        sigma = relative_sigma(coefficients, w, l, point.gm_over_i, vds, point.lambda0)
        if sigma <= target:
            return UnitChoice(w, l, sigma, point)
        larger = size_for(w * l * (sigma / target) ** 2, ratio)
        w, l = larger if larger != (w, l) else size_for((w + GRID) ** 2 / ratio, ratio)
    raise SizingError(f"no size met target {target:.4g} within {CONFIRM_ROUNDS} confirming runs")
