from concurrent.futures import ThreadPoolExecutor

from .model import ModelError
from .modelbench import Runner, circuit_ratio
from .trim import TrimError, shift_c, two_point

TRIM_TEMPS = (0.0, 100.0)

# ripple_shift: 30 mV peak to peak at the supply pin through 5 ohm, read over 2 us. The cores
# take about 1 us to settle from the mean supply under ripple (0.05 C in the first 0.5 us at -40 C)
RIPPLE_V = 30e-3
RIPPLE_WINDOW = 2e-6
RIPPLE_SKIP = 1e-6

# supply_shift: both ends of the supply range at 27 C
SUPPLY_TEMP = 27.0
SUPPLY_ENDS = (1.08, 1.32)


def circuit_ratios(setting, runs):
    """Ratios of whole-circuit `runs` (circuit_ratio arguments after the runner), side by side."""
    runner = Runner(setting)
    with ThreadPoolExecutor(max_workers=setting.jobs) as pool:
        futures = [pool.submit(circuit_ratio, runner, *run) for run in runs]
        return [future.result() for future in futures]


def trim_of(trim0, trim100):
    try:
        return two_point(trim0, trim100)
    except TrimError as error:
        raise ModelError(f"trim points at {TRIM_TEMPS[0]:g} and {TRIM_TEMPS[1]:g} C: {error}") from None


def shift_figures(setting, runs, names):
    """The first two runs are the trim points and the last two the pair compared."""
    return shift_from(circuit_ratios(setting, runs), names)


def shift_from(ratios, names):
    """Shift in C between the last two ratios, on the slope of the first two (the trim points)."""
    trim0, trim100, first, second = ratios
    trim = trim_of(trim0, trim100)
    return [("shift_c", shift_c(trim, first, second)), ("slope_c_per_ratio", trim.slope),
            (f"ratio_{names[0]}", first), (f"ratio_{names[1]}", second)]


def trim_runs(vdd):
    return [(f"trim_{temp:g}", temp, vdd) for temp in TRIM_TEMPS]


def ripple_figures(setting):
    """Reading shift of a rippled circuit against a quiet one, at the run temperature and supply; the quiet
    one keeps the ripple source at zero amplitude, so both runs place time points at its edges."""
    runs = trim_runs(setting.vdd) + [
        ("rippled", setting.temp, setting.vdd, RIPPLE_WINDOW, RIPPLE_V, RIPPLE_SKIP),
        ("quiet", setting.temp, setting.vdd, RIPPLE_WINDOW, 0.0, RIPPLE_SKIP),
    ]
    return shift_figures(setting, runs, ("rippled", "quiet"))


def supply_figures(setting):
    """Reading shift between the supply ends at 27 C, trimmed at the corner's supply."""
    low, high = SUPPLY_ENDS
    runs = trim_runs(setting.vdd) + [(f"supply_{low:g}", SUPPLY_TEMP, low), (f"supply_{high:g}", SUPPLY_TEMP, high)]
    return shift_figures(setting, runs, ("low", "high"))


# record of the reading against supply at 27 C, outside CI
SUPPLY_STEPS = (1.08, 1.14, 1.20, 1.26, 1.32)


def supply_sweep_figures(setting):
    """Reading in C at each supply step at 27 C, on the trim of the corner's own supply."""
    runs = trim_runs(setting.vdd) + [(f"supply_{vdd:g}", SUPPLY_TEMP, vdd) for vdd in SUPPLY_STEPS]
    ratios = circuit_ratios(setting, runs)
    lines, figures = supply_table(ratios[:2], SUPPLY_STEPS, ratios[2:])
    (setting.folder / "supply_sweep.txt").write_text("\n".join(lines) + "\n")
    return figures


def supply_table(trims, supplies, ratios):
    trim = trim_of(*trims)
    readings = trim.temperature(ratios)
    lines = [f"{'vdd_v':>6} {'ratio':>10} {'reading_c':>9}"]
    lines += [f"{vdd:6.2f} {ratio:10.6f} {reading:9.3f}" for vdd, ratio, reading in zip(supplies, ratios, readings)]
    figures = [("reading_span_c", float(readings.max() - readings.min())), ("slope_c_per_ratio", trim.slope)]
    return lines, figures
