"""Model bench: block runs at one corner, the model built from them, and the whole macro beside it."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from charm import model
from charm.waveform import WaveformError, column, crossings, interpolate, read_table, read_values

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "bench" / "model"
TOP = ROOT / "ip" / "charm.spice"
KIT_INIT = Path("sky130A/libs.tech/ngspice/spinit")

SWEEP_C = tuple(-40.0 + 15 * step for step in range(12))
ROOM_C = 27.0
TEMPERATURES = tuple(sorted(SWEEP_C + (ROOM_C,)))
ENDS_C = (-40.0, 125.0)
SEEDS = tuple(range(1, 13))

RUN_SECONDS = 600
VREF_RANGE_V = (1.1, 1.3)
LEG_RANGE_A = (1e-6, 10e-6)
WHOLE_UNIT_L = (20.0, 40.0)  # resistor units of the strings and of the degeneration
EA_GATE_BELOW_VDD = 1.95  # as in bench/model/ea.sp
EA_GATE_TOLERANCE_V = 0.1
MISMATCH_FLOOR_V = 1e-6
NOISE_BANDS_HZ = ((0.1, 10.0), (10.0, 100e3))
NOISE_SPOTS_HZ = (10.0, 1e3)

# a line of an ngspice log that voids the run
FATAL = re.compile(r"^\s*error|aborted|too many iterations without convergence|"
                   r"timestep too small|singular matrix|no such vector|cannot open|could not find",
                   re.IGNORECASE | re.MULTILINE)


class BenchError(WaveformError):
    """A run that failed, or an output that is missing or cannot be read."""


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD",
             "PDK_ROOT"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    values = {name: os.environ[name] for name in names}
    try:
        values["SIGNOFF_VDD"] = float(values["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is '{values['SIGNOFF_VDD']}'") from None
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[name]).is_file():
            raise BenchError(f"{name}: no such file {values[name]}")
    return values


def seed_header(text, seed):
    """The corner's header with mismatch on and its own seed."""
    switch = re.compile(r"^\.param MC_MM_SWITCH=0\s*$", re.MULTILINE)
    option = re.compile(r"^(\.option seed=)\d+", re.MULTILINE)
    if len(switch.findall(text)) != 1 or len(option.findall(text)) != 1:
        raise BenchError("header has not exactly one '.param MC_MM_SWITCH=0' and one "
                         "'.option seed=' line")
    text = switch.sub(".param MC_MM_SWITCH=1", text)
    return option.sub(rf"\g<1>{seed}", text)


def pnp_grid():
    """Instance lines of the unit runs and the nodes that the deck writes."""
    lines, nodes = [], []
    for index, current in enumerate(model.CURRENT_GRID):
        lines.append(f"i_one_{index} 0 one_{index} {current:.6e}")
        lines.append(f"xone_{index} 0 0 one_{index} sky130_fd_pr__pnp_05v5_W3p40L3p40")
        lines.append(f"i_eight_{index} 0 eight_{index} {current:.6e}")
        for unit in range(model.Q2_UNITS):
            lines.append(f"xeight_{index}_{unit} 0 0 eight_{index} sky130_fd_pr__pnp_05v5_W3p40L3p40")
        nodes += [f"one_{index}", f"eight_{index}"]
    return "\n".join(lines), " ".join(nodes)


def trim_lengths(text, cell):
    """Lengths of the res_high_po in one subcircuit of a netlist that are not whole units."""
    lengths, inside, found = [], False, False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and "res_high_po" in line:
            match = re.search(r"\bl\s*=\s*([0-9.eE+-]+)", line)
            if match is None:
                raise BenchError(f"{cell}: resistor without a length: {line.strip()}")
            length = float(match.group(1))
            if not any(abs(length - whole) < 1e-6 for whole in WHOLE_UNIT_L):
                lengths.append(length)
    if not found:
        raise BenchError(f"the netlist has no subcircuit {cell}")
    return sorted(lengths)


def check_trims(netlist):
    """Refuse a netlist whose trim units are not those that the model runs."""
    text = Path(netlist).read_text()
    for cell, expected in (("charm_core", [model.R1_TRIM_L]),
                           ("charm_out", [model.R4_TRIM_L] * model.R4_SEGMENTS)):
        found = trim_lengths(text, cell)
        if len(found) != len(expected) or any(abs(a - b) > 1e-6 for a, b in zip(found, expected)):
            raise BenchError(f"{cell} in {netlist} has trim units of l = "
                             f"{', '.join(f'{length:g}' for length in found) or 'none'} um, "
                             f"while the model runs {', '.join(f'{length:g}' for length in expected)}")


def write_deck(name, folder, header, netlist, fields=None):
    folder.mkdir(parents=True, exist_ok=True)
    text = (DECKS / f"{name}.sp").read_text()
    replacements = {"@HEADER@": str(header), "@NETLIST@": str(netlist), "@TOP@": str(TOP)}
    replacements.update(fields or {})
    for key, value in replacements.items():
        text = text.replace(key, value)
    if "@" in "".join(line for line in text.splitlines() if not line.startswith("*")):
        raise BenchError(f"{name}.sp keeps a placeholder")
    # ngspice takes the first .spiceinit that it finds, the run folder's before
    # SPICE_USERINIT_DIR's. The kit's own sets ngbehavior=hsa (sizes in microns),
    # and keeps a rerun by hand in this folder the same.
    shutil.copy(Path(os.environ["PDK_ROOT"]) / KIT_INIT, folder / ".spiceinit")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return deck


def run_deck(deck):
    log = deck.with_suffix(".log")
    try:
        with open(log, "w") as output:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output,
                                    stderr=subprocess.STDOUT, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck}: ngspice ran over {RUN_SECONDS} s") from None
    except OSError as problem:
        raise BenchError(f"{deck}: ngspice did not start ({problem})") from None
    text = log.read_text(errors="replace")
    fatal = FATAL.search(text)
    if result.returncode != 0 or fatal:
        reason = f"exit {result.returncode}"
        if fatal:
            start = text.rfind("\n", 0, fatal.start()) + 1
            end = text.find("\n", fatal.end())
            reason = text[start:end if end >= 0 else None].strip()
        raise BenchError(f"{deck}: {reason}; see {log}")


def read_temperature_runs(folder, stem, names):
    """{temperature: {name: value}} from the sweep and the 27 C run of one deck."""
    rows = {}
    for part in ("sweep", "room"):
        path = folder / f"{stem}_{part}.txt"
        table = read_table(path)
        temperatures = column(table, "temp-sweep", path)
        columns = {name: column(table, name, path) for name in names}
        for index, temperature in enumerate(temperatures):
            if temperature in rows:
                raise BenchError(f"{path}: {temperature:g} C appears twice")
            rows[temperature] = {name: values[index] for name, values in columns.items()}
    found = sorted(rows)
    if len(found) != len(TEMPERATURES) or any(abs(a - b) > 1e-6 for a, b in zip(found, TEMPERATURES)):
        raise BenchError(f"{folder}/{stem}: temperatures {found}, not {list(TEMPERATURES)}")
    return {expected: rows[temperature] for expected, temperature in zip(TEMPERATURES, found)}


def read_units(folder):
    names = [f"{kind}_{index}" for index in range(len(model.CURRENT_GRID)) for kind in ("one", "eight")]
    resistors = ["i(vunit)", "i(vtrim1)", "i(vtrim4)"]
    rows = read_temperature_runs(folder, "units", names + resistors)
    units = []
    for temperature, row in rows.items():
        one = [row[f"one_{index}"] for index in range(len(model.CURRENT_GRID))]
        eight = [row[f"eight_{index}"] for index in range(len(model.CURRENT_GRID))]
        # each source holds 1 V across its unit, and its current flows out of its plus node
        for name in resistors:
            if not row[name] < 0:
                raise BenchError(f"{folder}: resistor current {name} is {row[name]:g} A at "
                                 f"{temperature:g} C")
        unit, trim1, trim4 = (-1.0 / row[name] for name in resistors)
        units.append(model.UnitDevices(temperature, model.CURRENT_GRID, one, eight, unit,
                                       trim1, trim4))
    return units


def read_curv(folder):
    """{temperature: lift current in A} from the charm_curv run, its core leg checked."""
    rows = read_temperature_runs(folder, "curv", ["i(vlift)", "i(viout)"])
    low, high = LEG_RANGE_A
    for temperature, row in rows.items():
        # viout takes the core's OUT leg from the cascode, into its plus node
        if not low < row["i(viout)"] < high:
            raise BenchError(f"{folder}: the core's OUT leg carries {row['i(viout)']:.4g} A at "
                             f"{temperature:g} C, outside {low:g} to {high:g} A, so the core is "
                             f"not in its normal state")
    return {temperature: row["i(vlift)"] for temperature, row in rows.items()}


def read_ea(folder, vdd):
    rows = read_temperature_runs(folder, "ea", ["offset", "gate"])
    for temperature, row in rows.items():
        if abs(row["gate"] - (vdd - EA_GATE_BELOW_VDD)) > EA_GATE_TOLERANCE_V:
            raise BenchError(f"{folder}: EA loop left GATE at {row['gate']:.4g} V at "
                             f"{temperature:g} C")
    return {temperature: row["offset"] for temperature, row in rows.items()}


def read_threshold(folder):
    return read_temperature_runs(folder, "threshold", ["xprobe.vcmp", "xprobe.e3"])


def comparator_offset(path, vdd):
    """VM less VCMP where the buffer output crosses half VDD, once in the sweep."""
    table = read_table(path)
    sweep = column(table, "v-sweep", path)
    vm = column(table, "xprobe.vm", path)
    vcmp = column(table, "xprobe.vcmp", path)
    buffer = column(table, "xprobe.buf", path)
    rises, falls = crossings(sweep, buffer, vdd / 2)
    if len(rises) + len(falls) != 1:
        raise BenchError(f"{path}: buffer crosses {vdd / 2:g} V {len(rises) + len(falls)} "
                         f"times, not once")
    edge = (rises + falls)[0]
    return interpolate(sweep, vm, edge) - interpolate(sweep, vcmp, edge)


def end_name(temperature):
    return f"m{-temperature:g}" if temperature < 0 else f"{temperature:g}"


def read_trips(folder, vdd):
    return [comparator_offset(folder / f"trip_{end_name(end)}.txt", vdd) for end in ENDS_C]


def read_vref(folder):
    rows = read_temperature_runs(folder, "vref", ["vref", "xdut.x", "xdut.xcore.vm",
                                                  "xdut.xcore.vcmp"])
    low, high = VREF_RANGE_V
    for temperature, row in rows.items():
        if not low < row["vref"] < high:
            raise BenchError(f"{folder}: VREF is {row['vref']:.4g} V at {temperature:g} C, "
                             f"outside {low:g} to {high:g} V, so the macro is not in its normal state")
    return rows


def read_noise(folder):
    op_path = folder / "noise_op.txt"
    iout = read_values(op_path).get("iout")
    low, high = VREF_RANGE_V
    if iout is None or not low < iout < high:
        raise BenchError(f"{op_path}: IOUT is {iout}, outside {low:g} to {high:g} V")
    spectrum_path = folder / "noise_spectrum.txt"
    table = read_table(spectrum_path)
    frequencies = column(table, "frequency", spectrum_path)
    psd = column(table, "onoise_spectrum", spectrum_path)
    figures = {}
    for frequency in NOISE_SPOTS_HZ:
        figures[frequency] = math.sqrt(model.density_at(frequencies, psd, frequency))
    bands = [model.integrated_noise(frequencies, psd, *band) for band in NOISE_BANDS_HZ]
    share = model.resistor_share(read_values(folder / "noise_1khz.txt"))
    if not share > 0:
        raise BenchError(f"{folder}: the poly resistors make no noise at 1 kHz")
    return figures, bands, share


def run_blocks(folder, header, netlist):
    for name in ("ea", "comparator"):
        run_deck(write_deck(name, folder, header, netlist))


def main():
    settings = environment()
    folder = Path(settings["SIGNOFF_DIR"])
    header = Path(settings["SIGNOFF_HEADER"])
    netlist = Path(settings["SIGNOFF_NETLIST"])
    vdd = settings["SIGNOFF_VDD"]

    # unit devices, the lift and the nominal blocks
    check_trims(netlist)
    grid, nodes = pnp_grid()
    run_deck(write_deck("units", folder / "units", header, netlist,
                        {"@PNP_UNITS@": grid, "@PNP_NODES@": nodes,
                         "@R1_TRIM_L@": f"{model.R1_TRIM_L:g}",
                         "@R4_TRIM_L@": f"{model.R4_TRIM_L:g}"}))
    units = read_units(folder / "units")
    run_deck(write_deck("curv", folder / "curv", header, netlist))
    curv_current = read_curv(folder / "curv")
    run_blocks(folder / "nominal", header, netlist)
    ea_offset = read_ea(folder / "nominal", vdd)
    threshold_runs = read_threshold(folder / "nominal")
    trips = read_trips(folder / "nominal", vdd)

    # whole macro, for comparison only
    run_deck(write_deck("vref", folder / "vref", header, netlist))
    transistors = read_vref(folder / "vref")

    # mismatch seeds of the EA and the comparator
    seeds = {}
    header_text = header.read_text()
    for seed in SEEDS:
        seed_folder = folder / f"seed_{seed}"
        seed_folder.mkdir(parents=True, exist_ok=True)
        seed_path = seed_folder / "header.spice"
        seed_path.write_text(seed_header(header_text, seed))
        run_blocks(seed_folder, seed_path, netlist)
        seeds[seed] = (read_ea(seed_folder, vdd), read_threshold(seed_folder),
                       read_trips(seed_folder, vdd))

    # output noise
    run_deck(write_deck("noise", folder / "noise", header, netlist))
    spots, bands, resistor_share = read_noise(folder / "noise")

    parameters = model.Parameters(
        corner=settings["SIGNOFF_CORNER"], vdd=vdd, temperatures=list(TEMPERATURES),
        currents=list(model.CURRENT_GRID),
        vbe_one=[unit.vbe_one for unit in units], vbe_eight=[unit.vbe_eight for unit in units],
        r_unit=[unit.r_unit for unit in units], r1_trim=[unit.r1_trim for unit in units],
        r4_trim=[unit.r4_trim for unit in units],
        curv_current=[curv_current[t] for t in TEMPERATURES],
        ea_offset=[ea_offset[t] for t in TEMPERATURES],
        bias_current=[model.bias_current(unit, threshold_runs[t]["xprobe.vcmp"],
                                         threshold_runs[t]["xprobe.e3"])
                      for t, unit in zip(TEMPERATURES, units)],
        ends=list(ENDS_C), comparator_offset=trips, seeds=list(SEEDS),
        ea_offset_seeds=[[seeds[seed][0][t] for seed in SEEDS] for t in TEMPERATURES],
        comparator_offset_seeds=[[seeds[seed][2][index] for seed in SEEDS]
                                 for index in range(len(ENDS_C))],
        vcmp_seeds=[[seeds[seed][1][end]["xprobe.vcmp"] for seed in SEEDS] for end in ENDS_C])
    parameters.save(folder / "model_parameters.json")
    for row in parameters.ea_offset_seeds:
        if model.sample_sigma(row) < MISMATCH_FLOOR_V:
            raise BenchError(f"the EA offset of the seeds spreads by under {MISMATCH_FLOOR_V:g} V, "
                             f"so the mismatch was not switched on")

    for line in report(parameters, transistors, spots, bands, resistor_share):
        print(line)
    return 0


def report(parameters, transistors, spots, bands, resistor_share):
    """Figure lines, all computed before any is printed."""
    lines = []
    add = lines.append
    cores = {t: parameters.core(t) for t in TEMPERATURES}
    vref_model = [cores[t].vref for t in TEMPERATURES]
    vref_transistors = [transistors[t]["vref"] for t in TEMPERATURES]
    deviation, where = model.worst_deviation(TEMPERATURES, vref_model, vref_transistors)
    add(f"vref_dev_mv = {deviation * 1e3:.4f}  # model against transistors, worst at {where:g} C")
    for t in (ENDS_C[0], ROOM_C, ENDS_C[1]):
        add(f"vref_model_{end_name(t)}_v = {cores[t].vref:.6f}")
        add(f"vref_transistors_{end_name(t)}_v = {transistors[t]['vref']:.6f}")
    for share, label in zip(model.TAP_SHARES[:2], ("0p4", "0p8")):
        add(f"vref_model_{label}_27_v = {cores[ROOM_C].tap(share):.6f}  # model, lower taps")
    add(f"leg_current_27_ua = {cores[ROOM_C].leg_current * 1e6:.4f}  # model")
    add(f"q1_current_27_ua = {cores[ROOM_C].q1_current * 1e6:.4f}  # model")

    # curvature lift, I_curv R4
    r4 = {t: unit.r4() for t, unit in zip(parameters.temperatures, parameters.units)}
    for t in (ROOM_C, ENDS_C[1]):
        add(f"lift_{end_name(t)}_mv = {cores[t].lift_current * r4[t] * 1e3:.4f}  # model")
    lift = parameters.lift
    fit = max(abs(lift.current(t) - run) * r4[t] for t, run in zip(lift.temperatures, lift.currents))
    add(f"lift_fit_dev_mv = {fit * 1e3:.4f}  # A exp(-B/T) against the charm_curv run")
    add(f"lift_activation_k = {lift.activation:.1f}  # B")

    copy, _ = model.worst_deviation(TEMPERATURES, [cores[t].vm for t in TEMPERATURES],
                                    [transistors[t]["xdut.xcore.vm"] for t in TEMPERATURES])
    threshold, _ = model.worst_deviation(TEMPERATURES, [parameters.vcmp(t) for t in TEMPERATURES],
                                         [transistors[t]["xdut.xcore.vcmp"] for t in TEMPERATURES])
    add(f"copy_dev_mv = {copy * 1e3:.4f}  # VM, model against transistors")
    add(f"threshold_dev_mv = {threshold * 1e3:.4f}  # VCMP, model against transistors")

    # margins at the comparator's trip, nominal and by seed
    note = f"estimate from {len(parameters.seeds)} mismatch seeds"
    for index, end in enumerate(parameters.ends):
        name = end_name(end)
        normal, fault = model.margins(cores[end], parameters.vcmp(end),
                                      parameters.comparator_offset[index])
        ea_offsets = parameters.ea_offset_seeds[parameters.index(end)]
        by_seed = [model.margins(parameters.core(end, ea), vcmp, offset)
                   for ea, vcmp, offset in zip(ea_offsets,
                                               parameters.vcmp_seeds[index],
                                               parameters.comparator_offset_seeds[index])]
        add(f"margin_normal_{name}_mv = {normal * 1e3:.3f}  # model, nominal sample")
        add(f"margin_fault_{name}_mv = {fault * 1e3:.3f}  # model, nominal sample")
        add(f"margin_normal_sigma_{name}_mv = "
              f"{model.sample_sigma([row[0] for row in by_seed]) * 1e3:.3f}  # {note}")
        add(f"margin_fault_sigma_{name}_mv = "
              f"{model.sample_sigma([row[1] for row in by_seed]) * 1e3:.3f}  # {note}")
        add(f"ea_offset_sigma_{name}_mv = "
              f"{model.sample_sigma(ea_offsets) * 1e3:.4f}  # {note}")
        add(f"comparator_offset_{name}_mv = {parameters.comparator_offset[index] * 1e3:.3f}"
              f"  # nominal sample")
        add(f"comparator_offset_sigma_{name}_mv = "
              f"{model.sample_sigma(parameters.comparator_offset_seeds[index]) * 1e3:.3f}  # {note}")
        add(f"threshold_sigma_{name}_mv = "
              f"{model.sample_sigma(parameters.vcmp_seeds[index]) * 1e3:.3f}  # {note}")

    # output noise at IOUT, the top of R4
    where = "estimate from .noise at IOUT, 1.2 V setting"
    for frequency, density in spots.items():
        label = f"{frequency / 1e3:g}khz" if frequency >= 1e3 else f"{frequency:g}hz"
        add(f"noise_{label}_nv = {density * 1e9:.2f}  # nV/sqrt(Hz), {where}")
    add(f"noise_0p1_10hz_uv = {bands[0] * 1e6:.4f}  # uV rms, {where}")
    add(f"noise_10hz_100khz_uv = {bands[1] * 1e6:.4f}  # uV rms, {where}")
    add(f"noise_resistor_share_1khz_pct = {resistor_share * 100:.3f}  # poly resistors' share "
          f"of the noise power, {where}")
    return lines


if __name__ == "__main__":
    try:
        sys.exit(main())
    except WaveformError as problem:
        print(f"error: {problem}", file=sys.stderr)
        sys.exit(1)
