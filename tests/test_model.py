import json
import math
import shutil
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import charge, decks, export, mismatch, netlist, noise, spice
from model.bench import DeviceTable
from model.measure import MeasureError, largest_magnitude

CASES = ROOT / "tests/cases"
CURRENT = 100e-6


def cell(gds, current=CURRENT, width=1.0, gm=1e-3, points=3):
    return mismatch.Cell(np.full(points, current), np.full(points, gm), np.full(points, gds), width)


def core(gds_p=1e-6, gds_n=3e-6, sink_main_width=1.0, sink_replica_width=1.0):
    return {"source_main": cell(gds_p), "source_replica": cell(gds_p),
            "sink_main": cell(gds_n, width=sink_main_width), "sink_replica": cell(gds_n, width=sink_replica_width)}


def no_drops(points=3):
    return {name: np.zeros(points) for name in ("up", "replica_up", "down", "replica_down")}


# CURRENT CELLS

def test_equal_cells_and_no_offset_give_no_mismatch():
    result = mismatch.cell_mismatch(core(), no_drops(), np.zeros(3))
    assert np.all(result.eps == 0)


def test_rep_above_out_gives_more_up_current_with_the_gds_slope():
    # eps = +(g_ds,p + g_ds,n) / I * (V_REP - V_OUT): 4 uS / 100 uA = 0.04 per volt.
    rep_minus_out = np.array([-10e-3, 0.0, 10e-3])
    result = mismatch.cell_mismatch(core(gds_p=1e-6, gds_n=3e-6), no_drops(), rep_minus_out)
    slope = np.polyfit(rep_minus_out, result.eps, 1)[0]
    assert slope == pytest.approx(0.04, rel=1e-3)
    assert result.eps[2] > 0 > result.eps[0]
    assert result.source_current[2] > result.sink_current[2]


def test_switch_drops_enter_with_their_own_cell():
    drops = no_drops()
    drops["replica_up"] = np.full(3, 5e-3)     # V_PR - V_P up by 5 mV: more source current
    result = mismatch.cell_mismatch(core(gds_p=2e-6, gds_n=0.0), drops, np.zeros(3))
    assert result.eps[0] == pytest.approx(2e-6 * 5e-3 / CURRENT, rel=1e-3)
    drops = no_drops()
    drops["replica_down"] = np.full(3, 5e-3)   # V_NR - V_N down by 5 mV: more sink current
    result = mismatch.cell_mismatch(core(gds_p=0.0, gds_n=2e-6), drops, np.zeros(3))
    assert result.eps[0] == pytest.approx(-2e-6 * 5e-3 / CURRENT, rel=1e-3)


def test_nine_sink_units_against_seven_give_minus_a_quarter():
    result = mismatch.cell_mismatch(core(sink_main_width=9.0, sink_replica_width=7.0), no_drops(), np.zeros(3))
    assert result.eps[0] == pytest.approx(-0.25, rel=1e-9)


def test_circuit_mismatch_reads_current_into_out():
    eps = mismatch.circuit_mismatch([1e-9, -2e-9], [101e-6, 100e-6], [99e-6, 100e-6])
    assert eps == pytest.approx([1e-5, -2e-5])


def test_mean_current_must_be_positive():
    with pytest.raises(MeasureError):
        mismatch.relative_difference([0.0], [0.0])
    with pytest.raises(MeasureError):
        mismatch.Cell(np.array([1.0]), np.array([1.0]), np.array([-1e-6]), 1.0)


# MATCHING OTA

def ota_cells(output_up_gds=0.0, output_width=1.0, gm=1e-4):
    zero = 0.0
    cells = {role: cell(zero, current=20e-6, gm=gm, points=1) for role in
             ("pair_n_plus", "pair_n_minus", "pair_p_plus", "pair_p_minus")}
    cells.update({role: cell(zero, current=40e-6, gm=0.0, points=1) for role in
                  ("tail_n", "tail_p", "diode_a", "diode_b", "diode_c", "diode_d", "mirror_c_to_b",
                   "mirror_d_to_a", "output_down")})
    cells["output_up"] = cell(output_up_gds, current=40e-6, gm=0.0, points=1, width=output_width)
    cells["output_down"] = cell(1e-12, current=40e-6, gm=0.0, points=1)
    return cells


NODES = {"a": np.array([2.5]), "b": np.array([0.8]), "c": np.array([2.5]), "d": np.array([0.8]),
         "tn": np.array([0.3]), "tp": np.array([2.0]), "out": np.array([2.0])}


def test_ota_gm_takes_half_of_each_pair():
    assert mismatch.ota_transconductance(ota_cells(gm=1e-4))[0] == pytest.approx(2e-4)


def test_ota_offset_from_the_output_mirror_gds():
    # Only g_13 is not zero: I_out,0 = g_13 (V_A - V_PGATE) = 1 uS * 0.5 V, so v_d = -0.5 uA / 0.2 mS.
    v_d, transconductance, gain = mismatch.ota_offset(ota_cells(output_up_gds=1e-6), NODES)
    assert v_d[0] == pytest.approx(-2.5e-3 + 1e-12 * 1.2 / 2e-4, rel=1e-6)
    assert gain[0] == pytest.approx(2e-4 / (1e-6 + 1e-12), rel=1e-6)


def test_ota_offset_from_a_mirror_ratio():
    # An output mirror twice its diode passes 40 uA more up, so v_d = -40 uA / G_m.
    cells = ota_cells(output_width=2.0)
    v_d, transconductance, _ = mismatch.ota_offset(cells, NODES)
    assert v_d[0] == pytest.approx(-40e-6 / transconductance[0], rel=1e-6)


# FIGURES

@pytest.mark.parametrize("values, expected", [([0.1, -0.3, 0.2], -0.3), ([-0.1, 0.3, -0.2], 0.3),
                                              ([0.3, -0.1], 0.3), ([-0.1, 0.3], 0.3)])
def test_worst_keeps_its_sign_in_either_order(values, expected):
    assert largest_magnitude(values) == expected


@pytest.mark.parametrize("model, circuit, expected", [([0.1, 0.5], [0.1, 0.2], 0.3), ([0.5, 0.1], [0.2, 0.1], 0.3),
                                                      ([0.0, 0.0], [0.2, -0.4], 0.4), ([0.0, 0.0], [-0.4, 0.2], 0.4)])
def test_largest_difference_in_either_order(model, circuit, expected):
    assert mismatch.largest_difference(model, circuit) == pytest.approx(expected)


def test_largest_difference_needs_equal_lengths():
    with pytest.raises(MeasureError):
        mismatch.largest_difference([0.1, 0.2], [0.1])


def test_pointwise_ratio_finds_both_extremes_in_either_order():
    zero = np.zeros(3)
    circuit = np.array([-2e-4, -3e-4, -4e-4])
    model = np.array([-2e-4, -3.6e-4, -3.2e-4])
    assert mismatch.pointwise_ratio(zero, model, zero, circuit) == pytest.approx((0.8, 1.2))
    assert mismatch.pointwise_ratio(zero, model[::-1], zero, circuit[::-1]) == pytest.approx((0.8, 1.2))


def test_pointwise_ratio_catches_one_point_of_the_wrong_sign():
    # The mean over the range stays near 1; the point of the wrong sign does not.
    zero = np.zeros(4)
    circuit = np.full(4, -3e-4)
    model = np.array([-3e-4, -3e-4, -3e-4, 3e-4])
    least, largest = mismatch.pointwise_ratio(zero, model, zero, circuit)
    assert least == pytest.approx(-1.0) and largest == pytest.approx(1.0)


def test_pointwise_ratio_fails_where_the_circuit_does_not_move():
    with pytest.raises(MeasureError, match="did not move"):
        mismatch.pointwise_ratio(np.zeros(2), np.ones(2), np.zeros(2), np.array([1.0, 0.0]))


def test_offset_shift_ratio_catches_a_swapped_sign_and_a_factor_of_two():
    zero = np.zeros(3)
    circuit = np.full(3, -3e-4)
    assert mismatch.offset_shift(zero, circuit, zero, circuit)[2] == pytest.approx(1.0)
    assert mismatch.offset_shift(zero, -circuit, zero, circuit)[2] == pytest.approx(-1.0)
    assert mismatch.offset_shift(zero, 2 * circuit, zero, circuit)[2] == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        mismatch.offset_shift(zero, circuit, zero, zero)


# OPERATING POINT TABLES

def test_garbled_devices_table_fails():
    with pytest.raises(MeasureError, match="not finite"):
        spice.read_output(CASES, "model_devices_garbled.dat")


def test_missing_devices_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        spice.read_output(tmp_path, "devices.dat")


def test_missing_vector_fails():
    element = netlist.parse_element("X0 VDD PGATE p VDD sg13_hv_pmos w=12u l=2.5u".split(), "")
    table = DeviceTable({"@n.xcore_x0.nsg13_hv_pmos[ids]": np.ones(2)}, {})
    assert table.value("pump_core", element, "ids")[0] == 1.0
    with pytest.raises(MeasureError, match="gds"):
        table.value("pump_core", element, "gds")


def test_missing_print_fails(tmp_path):
    path = tmp_path / "timing.txt"
    path.write_text("up_rise = 1e-9\nup_fall = 2e-9\n")
    assert spice.read_prints(path, ["up_rise"]) == {"up_rise": 1e-9}
    with pytest.raises(MeasureError, match="down_rise"):
        spice.read_prints(path, ["up_rise", "down_rise"])
    path.write_text("up_rise = fast\n")
    with pytest.raises(MeasureError):
        spice.read_prints(path, ["up_rise"])


# NETLISTS

def test_spice_numbers():
    assert netlist.spice_number("2.5u") == pytest.approx(2.5e-6)
    assert netlist.spice_number("0.24473n") == pytest.approx(0.24473e-9)
    assert netlist.spice_number("2.10156m") == pytest.approx(2.10156e-3)
    assert netlist.spice_number("3meg") == pytest.approx(3e6)
    assert netlist.spice_number("3e-05") == pytest.approx(3e-5)
    with pytest.raises(MeasureError):
        netlist.spice_number("wide")


def test_core_groups_by_topology():
    cells = netlist.read_subcircuits(CASES / "model_core.cir")
    groups, nets = netlist.core_groups(cells["pump_core"])
    assert nets == {"p": "p", "pr": "pr", "n": "n", "nr": "nr"}
    assert len(groups["source_main"].devices) == 4 and len(groups["source_replica"].devices) == 4
    assert groups["sink_main"].width == pytest.approx(28e-6)
    assert groups["sink_replica"].width == pytest.approx(28e-6)
    assert groups["switch_up"].width == pytest.approx(20e-6)
    assert groups["switch_replica_down"].width == pytest.approx(5e-6)
    assert [device.name for device in groups["padding"].devices] == ["x25"]


def test_core_groups_read_a_unit_strapped_to_the_wrong_node():
    cells = netlist.read_subcircuits(CASES / "model_core_sink_short.cir")
    groups, _ = netlist.core_groups(cells["pump_core"])
    assert groups["sink_main"].width / groups["sink_replica"].width == pytest.approx(5 / 3)


def test_core_device_without_a_role_fails():
    cells = netlist.read_subcircuits(CASES / "model_core_stray.cir")
    with pytest.raises(MeasureError, match="x30"):
        netlist.core_groups(cells["pump_core"])


def test_ota_groups_and_passives():
    cells = netlist.read_subcircuits(CASES / "model_ota.cir")
    ota = cells["match_ota"]
    groups, nets = netlist.ota_groups(ota, "inm", "pgate")
    assert nets["a"] == "a" and nets["b"] == "b" and nets["tn"] == "tn"
    assert groups["output_up"].width / groups["diode_a"].width == pytest.approx(2.0)
    assert groups["output_down"].width / groups["diode_b"].width == pytest.approx(2.0)
    assert [element.name for element in netlist.resistor_chain(ota, "out", "inm")] == ["xrs1", "xrs2", "xrs3"]
    assert len(netlist.capacitors_between(ota, "cx", "cc")) == 2


def test_buffer_groups_read_the_cascoded_mirrors():
    buffer = netlist.read_subcircuits(CASES / "model_buffer.cir")["idle_buffer"]
    groups, nets = netlist.buffer_groups(buffer)
    assert nets["a"] == "a" and nets["c"] == "c" and nets["b"] == "b" and nets["d"] == "d"
    assert nets["tn"] == "tn" and nets["tp"] == "tp"
    names = {role: [device.name for device in group.devices] for role, group in groups.items()}
    assert names["tail_n"] == ["xm5"] and names["tail_p"] == ["xm6"]
    assert names["diode_a"] == ["xm7"] and names["output_up"] == ["xm13"]
    assert names["diode_b"] == ["xm10"] and names["output_down"] == ["xm14"]
    assert names["mirror_c_to_b"] == ["xm9"] and names["mirror_d_to_a"] == ["xm12"]
    assert mismatch.mirror_ratios(groups) == pytest.approx((1.0, 1.0, 8.0, 8.0))


def test_buffer_output_without_its_cascode_fails(tmp_path):
    text = (CASES / "model_buffer.cir").read_text()
    path = tmp_path / "no_cascode.cir"
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("XMC13 ")) + "\n")
    buffer = netlist.read_subcircuits(path)["idle_buffer"]
    with pytest.raises(MeasureError, match="PMOS output mirror"):
        netlist.buffer_groups(buffer)


def test_branching_resistor_chain_fails():
    ota = netlist.read_subcircuits(CASES / "model_ota_branch.cir")["match_ota"]
    with pytest.raises(MeasureError, match="branches"):
        netlist.resistor_chain(ota, "out", "inm")


def test_unterminated_subcircuit_fails(tmp_path):
    path = tmp_path / "cut.cir"
    path.write_text(".subckt pump_core VDD VSS\nX0 a b c d sg13_hv_nmos w=1u l=1u\n")
    with pytest.raises(MeasureError, match="no .ends"):
        netlist.read_subcircuits(path)


def test_ports_are_checked():
    cells = netlist.read_subcircuits(CASES / "model_core.cir")
    with pytest.raises(MeasureError, match="ports"):
        netlist.need(cells, "pump_core", ["VDD", "VSS"])


# CHARGE

def parameters(**changes):
    return replace(charge.load_parameters(CASES / "model_parameters.json"), **changes)


def test_parameters_load():
    assert parameters().reset_width == 1e-9


@pytest.mark.parametrize("name", ["model_parameters_missing.json", "model_parameters_garbled.json", "no_such_file.json"])
def test_missing_or_garbled_parameters_fail(name):
    with pytest.raises(MeasureError):
        charge.load_parameters(CASES / name)


def test_charge_without_sharing_is_current_times_width():
    # Tiny node capacitances and a large IDLE and OUT leave Iup (phi + t_r) - Idn t_r.
    p = parameters(source_current=101e-6, sink_current=99e-6, source_node_capacitance=1e-30,
                   sink_node_capacitance=1e-30, idle_capacitance=1.0, output_capacitance=1.0)
    assert charge.delivered_charge(p, 5e-9) == pytest.approx(101e-6 * 6e-9 - 99e-6 * 1e-9, rel=1e-9)
    assert charge.delivered_charge(p, -5e-9) == pytest.approx(101e-6 * 1e-9 - 99e-6 * 6e-9, rel=1e-9)


def test_kink_from_mismatch_gives_its_known_inl():
    p = parameters(source_current=101e-6, sink_current=99e-6, source_node_capacitance=1e-30,
                   sink_node_capacitance=1e-30, idle_capacitance=1.0, output_capacitance=1.0)
    phases = np.array(charge.BENCH_PHASES)
    ideal = np.where(phases > 0, 101e-6 * phases, 99e-6 * phases)
    expected, _, _ = charge.best_line_inl(phases, ideal, 101e-6 * 5e-9)
    assert charge.bench_figures(p)["inl_pct"] == pytest.approx(expected, rel=1e-6)
    assert expected > 0.1


def test_sharing_moves_charge_with_idle_below_out():
    # IDLE 10 mV below OUT at rest: each node that joins OUT takes C x 10 mV from it.
    base = parameters(idle_current_limit=1e-12, idle_transconductance=1e-12)
    low = replace(base, idle_offset=-10e-3)
    difference = charge.delivered_charge(low, 0.0) - charge.delivered_charge(base, 0.0)
    assert difference == pytest.approx(-(1.5e-13 + 1.5e-13) * 10e-3, rel=1e-3)


def test_history_follows_the_idle_residue():
    # After +5 ns IDLE sits below OUT at the next cycle, so the next +5 ns cycle delivers less.
    p = parameters()
    after_up = charge.delivered_charge(p, 5e-9, 5e-9)
    after_down = charge.delivered_charge(p, 5e-9, -5e-9)
    assert after_up < after_down
    assert charge.bench_figures(p)["history_fc"] == pytest.approx((after_up - after_down) * 1e15)


def test_idle_error_settles_with_the_buffer_time_constant():
    p = parameters(idle_current_limit=1.0)
    tau = p.idle_capacitance / p.idle_transconductance
    assert charge.idle_error(10e-3, 0.0, tau, p) == pytest.approx(10e-3 / math.e, rel=1e-9)


def test_idle_error_slews_at_the_current_limit():
    p = parameters(idle_current_limit=100e-6)
    slew = 100e-6 / p.idle_capacitance
    assert charge.idle_error(0.5, 0.0, 1e-9, p) == pytest.approx(0.5 - slew * 1e-9, rel=1e-9)


def test_out_node_keeps_its_share_of_the_charge():
    # 1 pF at OUT against a 49 pF shunt keeps 2% of every cycle's charge on OUT.
    ideal = parameters(source_node_capacitance=1e-30, sink_node_capacitance=1e-30, idle_capacitance=1.0,
                       output_capacitance=49e-12)
    loaded = replace(ideal, output_node_capacitance=1e-12)
    assert charge.delivered_charge(loaded, 5e-9) == pytest.approx(0.98 * charge.delivered_charge(ideal, 5e-9), rel=1e-9)
    assert charge.delivered_charge(loaded, -5e-9) == pytest.approx(0.98 * charge.delivered_charge(ideal, -5e-9),
                                                                   rel=1e-9)


def test_negative_out_node_capacitance_fails():
    with pytest.raises(MeasureError):
        parameters(output_node_capacitance=-1e-15)


def test_phase_outside_the_cycle_fails():
    with pytest.raises(MeasureError):
        charge.delivered_charge(parameters(), 30e-9)


def test_charge_record_matches_single_cycles():
    p = parameters()
    record = charge.charge_record(p, [0.0, 5e-9, 5e-9])
    assert record[2] == pytest.approx(charge.delivered_charge(p, 5e-9, 5e-9), rel=1e-12)


# NOISE

def loop(transconductance, miller_capacitance=8e-12):
    return noise.Loop(transconductance=np.array([transconductance]), output_conductance=np.array([1e-6]),
                      gate_capacitance=np.array([1e-12]), zero_resistance=3.7e3,
                      miller_capacitance=miller_capacitance,
                      replica_gm_source=np.array([1e-3]), replica_gm_sink=np.array([1e-3]),
                      rep_conductance=np.array([3e-6]), rep_capacitance=np.array([50e-15]),
                      gate_drain_capacitance=np.array([0.0]))


def sources(**values):
    fields = dict(source_main=0.0, sink_main=0.0, source_replica=0.0, sink_replica=0.0, ota_output=0.0,
                  zero_resistor=0.0, sense_input=0.0, vbn=0.0)
    fields.update(values)
    return noise.NoiseSources(**{name: np.array([value]) for name, value in fields.items()})


def test_main_cells_reach_out_directly():
    result = noise.output_noise(loop(2e-4), sources(source_main=9e-24, sink_main=16e-24), 1e-3, 1e-3)
    assert result.total[0] == pytest.approx(5e-12, rel=1e-9)


def test_without_a_loop_the_replicas_vanish_and_vbn_passes():
    result = noise.output_noise(loop(1e-15, miller_capacitance=1e-24), sources(sink_replica=1e-22, vbn=1e-16),
                                1e-3, 2e-3)
    assert result.contributions["sink_replica"][0] < 1e-15
    assert result.contributions["vbn"][0] == pytest.approx(2e-3 * 1e-8, rel=1e-6)


def test_strong_loop_copies_the_replicas_and_cancels_vbn():
    result = noise.output_noise(loop(1.0), sources(sink_replica=1e-22, vbn=1e-16), 1e-3, 1e-3, frequency=1e3)
    assert result.contributions["sink_replica"][0] == pytest.approx(1e-11, rel=1e-3)
    assert result.contributions["vbn"][0] < 1e-3 * 1e-8 * 1e-3


def test_loop_gain_falls_as_gm_over_two_pi_f_cc():
    single = loop(2e-4)
    crossing = 2e-4 / (2 * math.pi * 8e-12)
    assert abs(single.loop_gain(crossing / 10)[0]) == pytest.approx(10, rel=0.05)
    assert abs(single.loop_gain(crossing / 4)[0]) == pytest.approx(4, rel=0.05)


def test_negative_noise_density_fails():
    with pytest.raises(MeasureError):
        noise.drain_noise([-1e-24], [0.0])


def test_ota_output_noise_counts_each_device_once_with_unit_mirrors():
    cells = ota_cells()
    densities = {role: np.array([1.0]) for role in cells}
    assert noise.ota_output_noise(cells, densities)[0] == pytest.approx(12.0)


# EXPORT

def test_mismatch_at_interpolates_the_exported_table():
    folder = CASES / "model_export"
    assert export.mismatch_at(1.0, "tt", folder) == pytest.approx(-0.005e-2)
    assert export.mismatch_at(2.5, "tt", folder) == pytest.approx(0.03e-2)


@pytest.mark.parametrize("voltage", [0.49, 2.51, float("nan"), "1.5"])
def test_mismatch_at_refuses_a_voltage_outside_the_range(voltage):
    with pytest.raises(export.ExportError):
        export.mismatch_at(voltage, "tt", CASES / "model_export")


def test_mismatch_at_refuses_an_unknown_corner():
    with pytest.raises(export.ExportError, match="slow_hot"):
        export.mismatch_at(1.5, "slow_hot", CASES / "model_export")


def test_export_fails_without_the_model_runs(tmp_path):
    assert export.main(["--runs", str(tmp_path / "runs"), "--out", str(tmp_path / "out")]) == 1


def model_run(folder, corner, voltages=(0.5, 1.5, 2.5)):
    folder.mkdir(parents=True)
    steps = np.arange(0.5, 2.5 + 0.005, 0.01)
    rows = ["vout_v\tcircuit_mismatch_pct\tmodel_mismatch_pct\tmodel_noise_pa"]
    rows += [f"{v:.4f}\t0.01\t{0.01 * (v - 1.5):.6f}\t7.5" for v in steps]
    (folder / "model_table.tsv").write_text("\n".join(rows) + "\n")
    for voltage in voltages:
        values = json.loads((CASES / "model_parameters.json").read_text())
        values["corner"] = corner
        values["output_voltage"] = voltage
        values["source_current"] = 100e-6 * (1 + voltage / 100)
        (folder / f"charge_parameters_{voltage:.1f}.json").write_text(json.dumps(values))


def test_export_writes_each_corner(tmp_path):
    runs = tmp_path / "runs"
    for corner in export.corners():
        model_run(runs / corner, corner)
    assert export.main(["--runs", str(runs), "--out", str(tmp_path / "out")]) == 0
    corner = export.corners()[0]
    assert export.mismatch_at(2.0, corner, tmp_path / "out") == pytest.approx(0.005e-2)
    shutil.rmtree(runs / corner)
    assert export.main(["--runs", str(runs), "--out", str(tmp_path / "again")]) == 1


def test_export_takes_the_last_make_when_no_signoff_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(export, "RUNS", tmp_path / "signoff")
    monkeypatch.setattr(export, "TYPICAL_RUNS", tmp_path / "typical")
    model_run(tmp_path / "typical" / "tt", "tt")
    assert export.main(["--out", str(tmp_path / "out")]) == 0
    assert "typical, tt" in capsys.readouterr().out
    assert export.mismatch_path(tmp_path / "out", "tt").is_file()
    assert not export.mismatch_path(tmp_path / "out", "fast_hot").is_file()


def test_export_prefers_the_signoff_run(tmp_path, monkeypatch):
    monkeypatch.setattr(export, "RUNS", tmp_path / "signoff")
    monkeypatch.setattr(export, "TYPICAL_RUNS", tmp_path / "typical")
    model_run(tmp_path / "typical" / "tt", "tt")
    model_run(tmp_path / "signoff" / "tt", "tt")
    assert export.choose_runs() == (tmp_path / "signoff", export.corners())
    assert export.main(["--out", str(tmp_path / "out")]) == 1


def test_export_names_the_runs_it_needs(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(export, "RUNS", tmp_path / "signoff")
    monkeypatch.setattr(export, "TYPICAL_RUNS", tmp_path / "typical")
    assert export.main(["--out", str(tmp_path / "out")]) == 1
    assert "make signoff" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_export_writes_charge_parameters_at_each_voltage(tmp_path):
    runs = tmp_path / "runs"
    for corner in export.corners():
        model_run(runs / corner, corner)
    assert export.main(["--runs", str(runs), "--out", str(tmp_path / "out")]) == 0
    for voltage in (0.5, 1.5, 2.5):
        path = export.parameters_path(tmp_path / "out", "tt", voltage)
        assert path.name == f"brimatch_charge_tt_{voltage:.1f}.json"
        values = charge.load_parameters(path)
        assert values.output_voltage == voltage
        assert values.source_current == pytest.approx(100e-6 * (1 + voltage / 100))


def test_export_fails_without_a_voltage(tmp_path):
    runs = tmp_path / "runs"
    for corner in export.corners():
        model_run(runs / corner, corner, voltages=(0.5, 1.5) if corner == "tt" else (0.5, 1.5, 2.5))
    assert export.main(["--runs", str(runs), "--out", str(tmp_path / "out")]) == 1


def test_export_fails_on_parameters_of_another_voltage(tmp_path):
    runs = tmp_path / "runs"
    for corner in export.corners():
        model_run(runs / corner, corner)
    path = runs / "tt" / "charge_parameters_2.5.json"
    values = json.loads(path.read_text())
    values["output_voltage"] = 0.5
    path.write_text(json.dumps(values))
    assert export.main(["--runs", str(runs), "--out", str(tmp_path / "out")]) == 1


@pytest.mark.parametrize("voltage", [1.0, 3.0, "1.5", None, True])
def test_parameters_path_refuses_other_voltages(voltage):
    with pytest.raises(export.ExportError):
        export.parameters_path("build/export", "tt", voltage)


# NOISE CONTRIBUTIONS

def contributions(**values):
    names = ("source_main", "sink_main", "source_replica", "sink_replica", "vbn", "ota", "zero_resistor", "sense")
    fields = {name: np.array([0.0, 0.0]) for name in names}
    fields.update({name: np.array([0.0, value]) for name, value in values.items()})
    return fields


def test_noise_groups_add_in_power_at_their_point():
    groups = noise.group_contributions(contributions(sink_main=3e-12, zero_resistor=4e-12, sense=1e-12), 1)
    assert groups["main_sink"] == pytest.approx(3e-12)
    assert groups["main_source"] == 0.0
    assert groups["others"] == pytest.approx(4e-12)
    assert groups["sense_resistors"] == pytest.approx(1e-12)
    assert noise.group_contributions(contributions(sink_main=3e-12), 0)["main_sink"] == 0.0


def test_noise_groups_keep_source_and_sink_apart():
    groups = noise.group_contributions(contributions(source_replica=2e-12, sink_replica=1e-12), 1)
    assert groups["replica_source"] == pytest.approx(2e-12)
    assert groups["replica_sink"] == pytest.approx(1e-12)


@pytest.mark.parametrize("change", ["missing", "unknown", "nan"])
def test_noise_groups_refuse_a_missing_unknown_or_garbled_source(change):
    values = contributions(sink_main=3e-12)
    if change == "missing":
        del values["vbn"]
    elif change == "unknown":
        values["stray"] = np.array([0.0, 1e-12])
    else:
        values["ota"] = np.array([0.0, float("nan")])
    with pytest.raises(MeasureError):
        noise.group_contributions(values, 1)


def test_noise_table_lists_every_group_and_the_total(tmp_path):
    path = tmp_path / "noise.tsv"
    noise.write_contributions(path, noise.group_contributions(contributions(sink_main=3e-12, ota=4e-12), 1))
    table = dict(line.split("\t") for line in path.read_text().splitlines()[1:])
    assert set(table) == set(noise.GROUPS) | {"total"}
    assert float(table["total"]) == pytest.approx(5e-12, rel=1e-6)


# CAPACITANCE AT OUT

def test_output_node_deck_copies_the_pump_bench_switches():
    lines = decks.pump_bench_switches()
    assert [line.split()[0].lower() for line in lines] == ["xjoin", "xhold"]
    deck = decks.output_node_deck("header.spice", "cells.spice", (0.5, 1.5, 2.5), 1e6)
    assert deck.splitlines()[0].startswith("brimatch model bench")
    for label in ("0p5", "1p5", "2p5"):
        assert f"print c_out_{label} >> output_node.txt" in deck
    assert "alter vmeter dc=2.5" in deck and lines[0] in deck


@pytest.mark.parametrize("name", ["pump_no_hold.sp", "pump_hold_off_out.sp", "no_such_deck.sp"])
def test_output_node_deck_refuses_a_pump_bench_without_its_switches_on_out(name):
    with pytest.raises(MeasureError):
        decks.pump_bench_switches(CASES / name)
