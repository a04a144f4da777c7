import json
import math

import pytest

from charm import model, model_bench, model_records
from charm.model import (CurvatureLift, ModelError, Parameters, UnitDevices, density_at,
                         integrated_noise, margins, resistor_share, solve_core, thermal_voltage,
                         worst_deviation)
from charm.waveform import WaveformError, read_values
from wrdata import CASES, write_table

MODEL_CASES = CASES / "model"
R_UNIT = 7000.0
I_REF = 1e-6
R1_TRIM = 550.0
R4_TRIM = 640.0


# ideal pnp: VBE(I) = V0(T) + VT ln(I / 1 uA), with V0 a straight line in T
def v0(temperature):
    return 0.70 - 2e-3 * (temperature - 27)


def ideal_unit(temperature, r_unit=R_UNIT):
    vt = thermal_voltage(temperature)
    one = [v0(temperature) + vt * math.log(current / I_REF) for current in model.CURRENT_GRID]
    eight = [value - vt * math.log(8) for value in one]
    return UnitDevices(temperature, model.CURRENT_GRID, one, eight, r_unit)


def hand_vref(temperature, r_unit=R_UNIT):
    # I1 = VT ln 8 / R1, VX = VBE(I1), VREF = R4 (VX / R2 + I1)
    vt = thermal_voltage(temperature)
    q1 = vt * math.log(8) / (5 * r_unit)
    vx = v0(temperature) + vt * math.log(q1 / I_REF)
    return 48 * r_unit * (vx / (49 * r_unit) + q1)


# model of the core

def test_thermal_voltage():
    assert thermal_voltage(27) == pytest.approx(0.025865, rel=1e-4)


def test_vbe_interpolation_is_exact_on_a_log_law():
    unit = ideal_unit(27)
    for current in (4e-7, 1.234e-6, 3.1e-5):
        assert unit.vbe(current) == pytest.approx(0.70 + thermal_voltage(27) * math.log(current / I_REF),
                                                  abs=1e-12)
        assert unit.vbe(current, 8) == pytest.approx(unit.vbe(current / 8), abs=1e-12)


def test_vbe_outside_grid():
    with pytest.raises(ModelError, match="outside the unit grid"):
        ideal_unit(27).vbe(1e-3)


@pytest.mark.parametrize("temperature", [-40, 27, 125])
def test_vref_by_hand(temperature):
    assert solve_core(ideal_unit(temperature)).vref == pytest.approx(hand_vref(temperature), rel=1e-9)


def test_vref_by_hand_figures():
    # 27 C: VT = 25.865 mV, I1 = 53.784 mV / 35 kOhm = 1.5367 uA, VX = 0.711113 V,
    # VREF = (48 / 49) (0.711113 + 9.8 x 53.784 mV) = 1.21293 V
    point = solve_core(ideal_unit(27))
    assert point.q1_current == pytest.approx(1.5367e-6, rel=1e-4)
    assert point.vx == pytest.approx(0.711113, abs=2e-6)
    assert point.vref == pytest.approx(1.21293, abs=2e-5)
    assert point.leg_current == pytest.approx(point.vx / (49 * R_UNIT) + point.q1_current, rel=1e-12)


def test_vref_scales_with_r4_over_r2_alone():
    # a unit twice as large halves the currents, and VREF only moves by VT ln 2 in VX
    low, high = solve_core(ideal_unit(27, 7000)), solve_core(ideal_unit(27, 14000))
    assert high.leg_current < 0.51 * low.leg_current
    assert high.vref - low.vref == pytest.approx(-48 / 49 * thermal_voltage(27) * math.log(2), rel=1e-6)


def test_solve_q1_current_with_known_law():
    unit = ideal_unit(80)
    point = solve_core(unit)
    expected = thermal_voltage(80) * math.log(8) / (5 * R_UNIT)
    assert point.q1_current == pytest.approx(expected, rel=1e-10)
    assert point.q2_current == pytest.approx(expected, rel=1e-10)
    assert point.vy == pytest.approx(point.vx, abs=1e-15)


def test_offset_gain():
    # dVREF/dVos = R4 (1/R1 + 1/R3 + VT/(I1 R1 R3)) (1 + VT/(I1 R2)), about 11.6 as built
    unit = ideal_unit(27)
    nominal = solve_core(unit)
    step = 1e-4
    slope = (solve_core(unit, offset=step).vref - solve_core(unit, offset=-step).vref) / (2 * step)
    vt, q1 = thermal_voltage(27), nominal.q1_current
    r1, r2, r3, r4 = 5 * R_UNIT, 49 * R_UNIT, 49 * R_UNIT, 48 * R_UNIT
    expected = r4 * (1 / r1 + 1 / r3 + vt / (q1 * r1 * r3)) * (1 + vt / (q1 * r2))
    assert slope == pytest.approx(expected, rel=1e-4)
    assert 11.4 < slope < 11.8


def test_offset_solution_meets_the_laws():
    unit = ideal_unit(27)
    point = solve_core(unit, offset=1e-3)
    assert point.vy - point.vx == pytest.approx(1e-3, abs=1e-15)
    assert point.q2_current == pytest.approx(point.leg_current - point.vy / (49 * R_UNIT), rel=1e-12)
    assert point.q2_current * 5 * R_UNIT == pytest.approx(point.vy - unit.vbe(point.q2_current, 8),
                                                          abs=1e-12)


def test_y_mismatch_solution_meets_the_laws():
    unit = ideal_unit(27)
    point = solve_core(unit, y_mismatch=0.01)
    assert point.vy == pytest.approx(point.vx, abs=1e-15)
    assert point.q2_current == pytest.approx(1.01 * point.leg_current - point.vy / (49 * R_UNIT),
                                             rel=1e-12)
    assert point.q2_current * 5 * R_UNIT == pytest.approx(point.vy - unit.vbe(point.q2_current, 8),
                                                          abs=1e-12)
    # A Y leg 1e-3 high takes I1 down by 1e-3 I (1 + VT/(I1 R1)), so VREF falls by about 1.9 mV.
    nominal = solve_core(unit)
    step = solve_core(unit, y_mismatch=1e-3).vref - nominal.vref
    vt, q1, leg = thermal_voltage(27), nominal.q1_current, nominal.leg_current
    expected = -48 * R_UNIT * 1e-3 * leg * (1 + vt / (q1 * 5 * R_UNIT)) * (1 + vt / (q1 * 49 * R_UNIT))
    assert step == pytest.approx(expected, rel=2e-3)
    assert -2.0e-3 < step < -1.75e-3


def test_out_mismatch_scales_vref():
    unit = ideal_unit(27)
    assert solve_core(unit, out_mismatch=0.01).vref == pytest.approx(1.01 * solve_core(unit).vref,
                                                                     rel=1e-12)


def test_trim_units_join_r1_and_r4():
    # I1 = VT ln 8 / (5 R + t1), VREF = 3 (16 R + t4) (VX / R2 + I1)
    unit = ideal_unit(27)
    trimmed = UnitDevices(27, unit.currents, unit.vbe_one, unit.vbe_eight, R_UNIT, R1_TRIM, R4_TRIM)
    point = solve_core(trimmed)
    vt = thermal_voltage(27)
    q1 = vt * math.log(8) / (5 * R_UNIT + R1_TRIM)
    assert point.q1_current == pytest.approx(q1, rel=1e-10)
    vx = v0(27) + vt * math.log(q1 / I_REF)
    assert point.vref == pytest.approx(3 * (16 * R_UNIT + R4_TRIM) * (vx / (49 * R_UNIT) + q1),
                                       rel=1e-9)
    assert point.vm == pytest.approx(0.5 * point.leg_current * 84 * R_UNIT, rel=1e-12)


def test_lift_adds_to_vref_alone():
    unit = ideal_unit(125)
    plain, lifted = solve_core(unit), solve_core(unit, lift_current=35e-9)
    assert lifted.vref - plain.vref == pytest.approx(35e-9 * 48 * R_UNIT, rel=1e-9)
    assert lifted.tap(1 / 3) - plain.tap(1 / 3) == pytest.approx(35e-9 * 16 * R_UNIT, rel=1e-9)
    assert (lifted.vm, lifted.vx, lifted.leg_current) == (plain.vm, plain.vx, plain.leg_current)
    assert margins(lifted, 0.9) == margins(plain, 0.9)


def test_lift_fit_recovers_an_exponential():
    temperatures = list(model_bench.TEMPERATURES)
    lift = CurvatureLift(temperatures, [lift_law(t) for t in temperatures])
    assert lift.activation == pytest.approx(3100, rel=1e-9)
    assert lift.amplitude == pytest.approx(35e-9 * math.exp(3100 / 398.15), rel=1e-9)
    assert lift.current(60) == pytest.approx(lift_law(60), rel=1e-9)


def test_lift_fit_of_a_noisy_run():
    # 2% up and down on alternate points leaves the fit within 2% of the hot current
    temperatures = list(model_bench.TEMPERATURES)
    run = [lift_law(t) * (1.02 if index % 2 else 0.98) for index, t in enumerate(temperatures)]
    lift = CurvatureLift(temperatures, run)
    for t in temperatures:
        assert lift.current(t) == pytest.approx(lift_law(t), abs=0.02 * lift_law(125))


def test_lift_fit_follows_the_hot_end():
    # a cold end held up by leakage barely moves the fit where the lift counts
    temperatures = list(model_bench.TEMPERATURES)
    run = [lift_law(t) + 50e-12 for t in temperatures]
    lift = CurvatureLift(temperatures, run)
    assert lift.current(125) == pytest.approx(lift_law(125) + 50e-12, rel=0.005)


@pytest.mark.parametrize("temperatures, currents, message", [
    ([-40, 125], [1e-10, 3e-8], "at least 3"),
    ([-40, 27, 125], [1e-10, 3e-8], "equal lists"),
    ([-40, 27, 125], [1e-10, float("nan"), 3e-8], "not a number"),
    ([-40, 27, 125], [-1e-12, 2e-9, 3e-8], "at -40 C is -1e-12 A"),
    ([-40, 27, 125], [0.0, 2e-9, 3e-8], "block is off"),
    ([-40, 27, 27], [1e-10, 2e-9, 3e-8], "repeats"),
])
def test_lift_fit_refuses(temperatures, currents, message):
    with pytest.raises(ModelError, match=message):
        CurvatureLift(temperatures, currents)


def test_copy_and_fault_copy():
    point = solve_core(ideal_unit(27))
    assert point.vm == pytest.approx(0.5 * point.leg_current * 84 * R_UNIT, rel=1e-12)
    # the fault copy is VM times R2's share of the X leg, so 42/49 of VX
    assert model.fault_copy(point) == pytest.approx(42 / 49 * point.vx, rel=1e-12)


def test_threshold_and_margins():
    unit = ideal_unit(27)
    vcmp = model.threshold(unit, 0.7e-6)
    assert vcmp == pytest.approx(0.70 + thermal_voltage(27) * math.log(0.7) + 0.7e-6 * 12 * R_UNIT,
                                 rel=1e-12)
    assert model.bias_current(unit, vcmp, unit.vbe(0.7e-6)) == pytest.approx(0.7e-6, rel=1e-12)
    point = solve_core(unit)
    normal, fault = margins(point, 0.9, 0.002)
    assert normal == pytest.approx(point.vm - 0.902, abs=1e-15)
    assert fault == pytest.approx(0.902 - 42 / 49 * point.vx, abs=1e-12)


@pytest.mark.parametrize("model_values, transistors, expected", [
    ([1.200, 1.195, 1.190], [1.2005, 1.196, 1.187], (0.003, 125)),
    ([1.190, 1.195, 1.200], [1.187, 1.196, 1.2005], (0.003, -40)),
    ([1.200, 1.195, 1.190], [1.2030, 1.196, 1.1905], (0.003, -40)),
    ([1.190, 1.195, 1.200], [1.1905, 1.196, 1.2030], (0.003, 125)),
])
def test_worst_deviation(model_values, transistors, expected):
    deviation, where = worst_deviation([-40, 27, 125], model_values, transistors)
    assert deviation == pytest.approx(expected[0], abs=1e-12)
    assert where == expected[1]


def test_worst_deviation_refuses():
    with pytest.raises(ModelError, match="equal"):
        worst_deviation([-40, 27], [1.2, 1.2], [1.2])
    with pytest.raises(ModelError, match="not a number"):
        worst_deviation([-40], [float("nan")], [1.2])


def test_sample_sigma():
    assert model.sample_sigma([1.0, 2.0, 3.0]) == pytest.approx(1.0, rel=1e-12)
    with pytest.raises(ModelError, match="at least 2"):
        model.sample_sigma([1.0])


@pytest.mark.parametrize("change, message", [
    (lambda fields: fields["vbe_one"].pop(), "differ in length"),
    (lambda fields: fields["vbe_one"].__setitem__(3, float("nan")), "not a number"),
    (lambda fields: fields["vbe_eight"].reverse(), "does not rise"),
    (lambda fields: fields.__setitem__("r_unit", 0.0), "Ohm"),
])
def test_unit_tables_refuse(change, message):
    unit = ideal_unit(27)
    fields = {"temperature": 27, "currents": list(unit.currents), "vbe_one": unit.vbe_one,
              "vbe_eight": unit.vbe_eight, "r_unit": R_UNIT}
    change(fields)
    with pytest.raises(ModelError, match=message):
        UnitDevices(**fields)


# output noise

GRID_HZ = [0.1 * 10 ** (step / 20) for step in range(121)]


def test_noise_flicker_and_white():
    flicker = [4e-12 / f for f in GRID_HZ]
    # K ln(100) over two decades, and sqrt(K / f) at a point between the grid
    assert integrated_noise(GRID_HZ, flicker, 0.1, 10) == pytest.approx(math.sqrt(4e-12 * math.log(100)),
                                                                        rel=1e-9)
    assert math.sqrt(density_at(GRID_HZ, flicker, 1234.5)) == pytest.approx(math.sqrt(4e-12 / 1234.5),
                                                                             rel=1e-9)
    white = [1e-14] * len(GRID_HZ)
    assert integrated_noise(GRID_HZ, white, 10, 100e3) == pytest.approx(math.sqrt(1e-14 * 99990),
                                                                        rel=1e-9)
    steep = [1e-10 / f ** 2 for f in GRID_HZ]
    assert integrated_noise(GRID_HZ, steep, 1, 10) == pytest.approx(math.sqrt(1e-10 * 0.9), rel=1e-9)


def test_noise_refuses():
    with pytest.raises(ModelError, match="not positive"):
        integrated_noise(GRID_HZ, [1e-14] * 120 + [-1e-20], 0.1, 100e3)
    with pytest.raises(ModelError, match="outside the spectrum"):
        density_at(GRID_HZ, [1e-14] * len(GRID_HZ), 1e6)


def test_resistor_share():
    values = read_values(MODEL_CASES / "noise_1khz.txt")
    assert resistor_share(values) == pytest.approx(0.25, rel=1e-9)
    devices = model.noise_contributions(values)
    assert len(devices) == 5


def test_resistor_share_refuses_a_short_sum():
    values = read_values(MODEL_CASES / "noise_1khz.txt")
    del values["onoise_r.xdut.xcore.x50.rhead"]
    del values["onoise_r.xdut.xcore.x50.rhead_thermal"]
    with pytest.raises(ModelError, match="not the total"):
        resistor_share(values)


# block-run outputs

def write_units(folder, temperatures=model_bench.TEMPERATURES):
    names = ["temp-sweep"]
    names += [f"{kind}_{index}" for index in range(len(model.CURRENT_GRID)) for kind in ("one", "eight")]
    names += ["i(vunit)", "i(vtrim1)", "i(vtrim4)"]
    rows = []
    for temperature in temperatures:
        unit = ideal_unit(temperature, R_UNIT * (1 + 1e-3 * (temperature - 27)))
        row = [temperature]
        for one, eight in zip(unit.vbe_one, unit.vbe_eight):
            row += [one, eight]
        rows.append(row + [-1 / unit.r_unit, -1 / R1_TRIM, -1 / R4_TRIM])
    write_table(folder / "units_sweep.txt", names, [row for row in rows if row[0] != 27])
    write_table(folder / "units_room.txt", names, [row for row in rows if row[0] == 27])


def test_read_units(tmp_path):
    write_units(tmp_path)
    units = model_bench.read_units(tmp_path)
    assert [unit.temperature for unit in units] == list(model_bench.TEMPERATURES)
    assert units[0].r_unit == pytest.approx(R_UNIT * (1 - 0.067), rel=1e-6)
    assert units[0].vbe(1e-6) == pytest.approx(v0(-40), abs=1e-6)


def test_read_units_trims(tmp_path):
    write_units(tmp_path)
    unit = model_bench.read_units(tmp_path)[0]
    assert unit.r1_trim == pytest.approx(R1_TRIM, rel=1e-6)
    assert unit.r4_trim == pytest.approx(R4_TRIM, rel=1e-6)
    assert unit.r1() == pytest.approx(5 * unit.r_unit + unit.r1_trim, rel=1e-12)
    assert unit.r4() == pytest.approx(48 * unit.r_unit + 3 * unit.r4_trim, rel=1e-12)


def test_read_units_missing(tmp_path):
    write_units(tmp_path)
    (tmp_path / "units_room.txt").unlink()
    with pytest.raises(WaveformError, match="units_room.txt: no such file"):
        model_bench.read_units(tmp_path)


def test_read_units_missing_temperature(tmp_path):
    write_units(tmp_path, [t for t in model_bench.TEMPERATURES if t != 110])
    with pytest.raises(WaveformError, match="temperatures"):
        model_bench.read_units(tmp_path)


def test_read_units_garbled(tmp_path):
    write_units(tmp_path)
    path = tmp_path / "units_sweep.txt"
    lines = path.read_text().splitlines()
    lines[4] = lines[4].replace("e-01", "e-O1", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError, match="is not a number"):
        model_bench.read_units(tmp_path)


def test_read_units_without_a_column(tmp_path):
    write_units(tmp_path)
    path = tmp_path / "units_sweep.txt"
    path.write_text(path.read_text().replace("eight_30", "eight_3O"))
    with pytest.raises(WaveformError, match="no column 'eight_30'"):
        model_bench.read_units(tmp_path)


def write_curv(folder, temperatures=model_bench.TEMPERATURES, leg=3.6e-6):
    names = ["temp-sweep", "i(vlift)", "i(viout)"]
    rows = [[t, lift_law(t), leg] for t in temperatures]
    write_table(folder / "curv_sweep.txt", names, [row for row in rows if row[0] != 27])
    write_table(folder / "curv_room.txt", names, [row for row in rows if row[0] == 27])


def test_read_curv(tmp_path):
    write_curv(tmp_path)
    currents = model_bench.read_curv(tmp_path)
    assert list(currents) == list(model_bench.TEMPERATURES)
    assert currents[125.0] == pytest.approx(35e-9, rel=1e-6)


def test_read_curv_missing(tmp_path):
    write_curv(tmp_path)
    (tmp_path / "curv_sweep.txt").unlink()
    with pytest.raises(WaveformError, match="curv_sweep.txt: no such file"):
        model_bench.read_curv(tmp_path)


def test_read_curv_garbled(tmp_path):
    write_curv(tmp_path)
    path = tmp_path / "curv_sweep.txt"
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace("e-", "e-O", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError, match="curv_sweep.txt:4: .* is not a number"):
        model_bench.read_curv(tmp_path)


def test_read_curv_without_the_lift(tmp_path):
    write_curv(tmp_path)
    path = tmp_path / "curv_room.txt"
    path.write_text(path.read_text().replace("i(vlift)", "i(vlft)"))
    with pytest.raises(WaveformError, match="no column 'i\\(vlift\\)'"):
        model_bench.read_curv(tmp_path)


def test_read_curv_refuses_a_core_out_of_its_state(tmp_path):
    write_curv(tmp_path, leg=20e-9)
    with pytest.raises(WaveformError, match="not in its normal state"):
        model_bench.read_curv(tmp_path)


NETLIST = """.subckt charm_core VDD VSS
xr1e r1d r1e VSS sky130_fd_pr__res_high_po w=1 l=20
xr1t r1e E2 VSS sky130_fd_pr__res_high_po w=1 l=0.55
xdeg a b VSS charm_core_rdeg
.ends charm_core
.subckt charm_core_rdeg a b VSS
xu1 a b VSS sky130_fd_pr__res_high_po w=1 l=40
.ends charm_core_rdeg
.subckt charm_out VDD VSS
xrupper16 upper_15 upper_trim VSS sky130_fd_pr__res_high_po w=1 l=20
xruppert upper_trim tap_mid VSS sky130_fd_pr__res_high_po w=1 l=0.9
X12 middle_trim tap_low VSS sky130_fd_pr__res_high_po w=1 l=0.9
X13 lower_trim VSS VSS sky130_fd_pr__res_high_po w=1 l=9.0e-01
.ends charm_out
"""


def test_trim_lengths(tmp_path):
    assert model_bench.trim_lengths(NETLIST, "charm_core") == [0.55]
    assert model_bench.trim_lengths(NETLIST, "charm_out") == [0.9, 0.9, 0.9]
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    model_bench.check_trims(path)
    path.write_text(NETLIST.replace("l=0.55", "l=1.5"))
    with pytest.raises(WaveformError, match="charm_core in .* l = 1.5 um, while the model runs 0.55"):
        model_bench.check_trims(path)
    path.write_text(NETLIST.replace("charm_out", "charm_output"))
    with pytest.raises(WaveformError, match="no subcircuit charm_out"):
        model_bench.check_trims(path)


def test_read_ea_garbled():
    with pytest.raises(WaveformError, match="ea_sweep.txt:7: '-3.3e-O6' is not a number"):
        model_bench.read_ea(MODEL_CASES / "ea_garbled", 3.3)


def test_comparator_offset():
    # buf crosses 1.65 V a quarter of the way from 0 to 1 mV, and VM sits 10 uV below VCMP + vdiff
    assert model_bench.comparator_offset(MODEL_CASES / "trip_m40.txt", 3.3) == pytest.approx(0.24e-3,
                                                                                             abs=1e-9)


@pytest.mark.parametrize("name, message", [("trip_twice.txt", "3 times"), ("trip_stuck.txt", "0 times")])
def test_comparator_offset_refuses(name, message):
    with pytest.raises(WaveformError, match=message):
        model_bench.comparator_offset(MODEL_CASES / name, 3.3)


def test_fatal_log_lines():
    for line in ["Error: no such vector onoise_spectrum", "doAnalyses: Too many iterations without convergence",
                 "noise simulation(s) aborted", "Error on line 12 : xdut vdd 0 charm"]:
        assert model_bench.FATAL.search("Note: Starting dynamic gmin stepping\n" + line + "\n")
    for line in ["Warning: Dynamic gmin stepping failed", "Note: Starting true gmin stepping",
                 "Circuit: charm model, error amplifier input offset over temperature"]:
        assert not model_bench.FATAL.search(line + "\n")


def test_seed_header():
    header = ".param MC_MM_SWITCH=0\n.param mismatch_factor=1\n.option seed=1 reltol=1e-4\n.temp 27\n"
    text = model_bench.seed_header(header, 12)
    assert ".param MC_MM_SWITCH=1\n" in text and ".option seed=12 reltol=1e-4\n" in text
    with pytest.raises(WaveformError, match="exactly one"):
        model_bench.seed_header(header.replace(".option seed=1 reltol=1e-4\n", ""), 3)


def test_environment_refuses(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(WaveformError, match="not set: .*SIGNOFF_NETLIST"):
        model_bench.environment()


# parameters and records

def lift_law(temperature):
    # A exp(-B / T) with B = 3100 K, 35 nA at 125 C
    return 35e-9 * math.exp(-3100 / (temperature + 273.15) + 3100 / 398.15)


def ideal_parameters(ea_sigma=0.0, comparator_sigma=0.0, vcmp_sigma=0.0):
    temperatures = list(model_bench.TEMPERATURES)
    units = [ideal_unit(t) for t in temperatures]
    spread = [-1.5, -1, -0.5, 0, 0.5, 1, 1.5]
    scale = 1 / model.sample_sigma(spread)
    ends = [-40.0, 125.0]
    return Parameters(
        corner="tt", vdd=3.3, temperatures=temperatures, currents=list(model.CURRENT_GRID),
        vbe_one=[unit.vbe_one for unit in units], vbe_eight=[unit.vbe_eight for unit in units],
        r_unit=[R_UNIT] * len(temperatures), r1_trim=[0.0] * len(temperatures),
        r4_trim=[0.0] * len(temperatures),
        # a lift far too small to move VREF, so that the hand figures hold
        curv_current=[1e-9 * lift_law(t) for t in temperatures],
        ea_offset=[0.0] * len(temperatures),
        bias_current=[0.7e-6] * len(temperatures), ends=ends, comparator_offset=[0.0, 0.0],
        seeds=list(range(1, 8)),
        ea_offset_seeds=[[ea_sigma * scale * value for value in spread] for _ in temperatures],
        comparator_offset_seeds=[[comparator_sigma * scale * value for value in spread] for _ in ends],
        vcmp_seeds=[[model.threshold(ideal_unit(end), 0.7e-6) + vcmp_sigma * scale * value
                     for value in spread] for end in ends])


def test_parameters_round_trip(tmp_path):
    parameters = ideal_parameters(ea_sigma=2e-4)
    parameters.save(tmp_path / "model_parameters.json")
    loaded = Parameters.load(tmp_path / "model_parameters.json")
    assert loaded.core(27).vref == pytest.approx(hand_vref(27), rel=1e-9)
    assert loaded.vcmp(125) == pytest.approx(model.threshold(ideal_unit(125), 0.7e-6), rel=1e-12)


@pytest.mark.parametrize("text, message", [
    (None, "no such file"),
    ("{\"corner\": \"tt\",", "not JSON"),
    ("[1, 2]", "not a table"),
])
def test_parameters_refuse(tmp_path, text, message):
    path = tmp_path / "model_parameters.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ModelError, match=message):
        Parameters.load(path)


def test_parameters_missing_field(tmp_path):
    path = tmp_path / "model_parameters.json"
    ideal_parameters().save(path)
    fields = json.loads(path.read_text())
    del fields["vcmp_seeds"]
    path.write_text(json.dumps(fields))
    with pytest.raises(ModelError, match="lack vcmp_seeds"):
        Parameters.load(path)


def test_parameters_carry_the_lift(tmp_path):
    path = tmp_path / "model_parameters.json"
    ideal_parameters().save(path)
    fields = json.loads(path.read_text())
    fields["curv_current"] = [lift_law(t) for t in fields["temperatures"]]
    path.write_text(json.dumps(fields))
    parameters = Parameters.load(path)
    point = parameters.core(125)
    assert point.lift_current == pytest.approx(35e-9, rel=1e-9)
    assert point.vref == pytest.approx(hand_vref(125) + 35e-9 * 48 * R_UNIT, rel=1e-9)


def test_parameters_refuse_a_short_lift(tmp_path):
    path = tmp_path / "model_parameters.json"
    ideal_parameters().save(path)
    fields = json.loads(path.read_text())
    fields["curv_current"].pop()
    path.write_text(json.dumps(fields))
    with pytest.raises(ModelError, match="curv_current has 12 entries for 13 temperatures"):
        Parameters.load(path)


def test_margins_at_six_sigma():
    # the comparator offset alone, 3 mV sigma, moves both margins one for one
    parameters = ideal_parameters(comparator_sigma=3e-3)
    figures = model_records.margin_figures(parameters, draws=4000)
    for end, (normal, fault) in figures.items():
        nominal = margins(parameters.core(end), parameters.vcmp(end))
        assert normal[0] == pytest.approx(nominal[0], abs=1e-12)
        assert fault[0] == pytest.approx(nominal[1], abs=1e-12)
        for centre, sigma, at_six in (normal, fault):
            assert sigma == pytest.approx(3e-3, rel=0.05)
            assert at_six == pytest.approx(centre - 6 * sigma, abs=1e-12)


def test_vref_spread_from_ea_offset():
    parameters = ideal_parameters(ea_sigma=0.2e-3)
    figures = model_records.vref_figures(parameters, draws=4000)
    nominal, mean, sigma = figures[27.0]
    unit = ideal_unit(27)
    gain = (solve_core(unit, offset=1e-4).vref - solve_core(unit, offset=-1e-4).vref) / 2e-4
    assert nominal == pytest.approx(hand_vref(27), rel=1e-9)
    assert mean == pytest.approx(nominal, abs=0.2e-3 * gain * 0.1)
    assert sigma == pytest.approx(0.2e-3 * gain, rel=0.05)


def test_records_refuse_a_missing_run(tmp_path, capsys):
    assert model_records.main([str(tmp_path)]) == 1
    assert "model_parameters.json: no such file" in capsys.readouterr().err
