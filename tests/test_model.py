"""Model and model measurement tests"""

import math
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ["rtl/trim_search.sv", "model/yerlin_model.sv", "model/measure.sv", "model/model_bench.sv"]
PARAMS = ROOT / "tests" / "cases" / "model_tt.params"


def compile_sources(sources, output):
    print(f"compiling {' '.join(sources)}")
    subprocess.run(["iverilog", "-g2012", "-o", str(output)] + [str(ROOT / s) for s in sources], check=True)


def run(program, *plusargs):
    result = subprocess.run(["vvp", "-N", str(program)] + list(plusargs), capture_output=True, text=True)
    print(result.stdout[-2000:])
    return result


def figures(text):
    values = {}
    for line in text.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            values[name.strip()] = float(value)
    return values


@pytest.fixture(scope="module")
def meter(tmp_path_factory):
    program = tmp_path_factory.mktemp("meter") / "meter.vvp"
    compile_sources(["model/measure.sv", "tests/meter_test.sv"], program)
    return program


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    program = tmp_path_factory.mktemp("model") / "model.vvp"
    compile_sources(MODEL, program)
    return program


def test_meters_known_signals(meter):
    result = run(meter)
    assert result.returncode == 0
    assert figures(result.stdout)["failures"] == 0


@pytest.mark.parametrize("case", ["+part_cycle", "+no_pairs"])
def test_meters_refuse_incomplete_input(meter, case):
    assert run(meter, case).returncode != 0


def write_params(path, changes=None, drop=None, extra=""):
    lines = []
    for line in PARAMS.read_text().splitlines():
        name = line.split()[0] if line.split() else ""
        if name == drop:
            continue
        if changes and name in changes:
            line = f"{name} {changes[name]}"
        lines.append(line)
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def ideal_pout_dbm(vddh):
    # Square wave between the rails into the series network: bond wire, Rs and 50 ohm
    amplitude = 2.0 * vddh / math.pi
    current = amplitude / (0.50 + 5.66 + 50.0)
    return 10.0 * math.log10(current**2 * 50.0 / 2.0 / 1.0e-3)


@pytest.mark.parametrize("vddh", [2.4, 2.28])
def test_model_ideal_switches(model, tmp_path, vddh):
    ideal = {"vddh_v": vddh, "gn_rise_delay_ps": 480, "gn_fall_delay_ps": 480, "gp_rise_delay_ps": 480,
             "gp_fall_delay_ps": 480, "ron_n_ohm": 0.01, "ron_p_ohm": 0.01, "i_full_n_ma": 1e6, "i_full_p_ma": 1e6,
             "cout_pf": 0.0, "pad_pf": 0.001, "gn_rise_time_ps": 1, "gn_fall_time_ps": 1, "gp_rise_time_ps": 1,
             "gp_fall_time_ps": 1}
    params = write_params(tmp_path / "ideal.params", ideal)
    result = run(model, f"+params={params}", "+cycles=12")
    assert result.returncode == 0
    pout = figures(result.stdout)["pout_dbm"]
    assert pout == pytest.approx(ideal_pout_dbm(vddh), abs=0.1)


def test_model_resistance_lowers_power(model, tmp_path):
    low = run(model, f"+params={write_params(tmp_path / 'low.params')}", "+cycles=12")
    high = run(model, f"+params={write_params(tmp_path / 'high.params', {'ron_n_ohm': 9.0, 'ron_p_ohm': 11.0})}",
               "+cycles=12")
    assert low.returncode == 0 and high.returncode == 0
    assert figures(high.stdout)["pout_dbm"] < figures(low.stdout)["pout_dbm"] - 0.3


def test_model_skew_follows_gp_delay(model, tmp_path):
    base = figures(run(model, f"+params={write_params(tmp_path / 'base.params')}", "+cycles=4").stdout)
    base_delay = float(next(line.split()[1] for line in PARAMS.read_text().splitlines()
                            if line.startswith("gp_rise_delay_ps ")))
    later = figures(run(model, f"+params={write_params(tmp_path / 'later.params', {'gp_rise_delay_ps': base_delay + 10})}",
                        "+cycles=4").stdout)
    assert later["skew_rise_ps"] == pytest.approx(base["skew_rise_ps"] + 10.0, abs=0.01)
    assert later["skew_fall_ps"] == pytest.approx(base["skew_fall_ps"], abs=0.01)


@pytest.mark.parametrize("case", ["missing_file", "no_value", "unknown", "lacking", "gate_faster_by_enable"])
def test_model_refuses_bad_parameters(model, tmp_path, case):
    path = tmp_path / "bad.params"
    if case == "gate_faster_by_enable":
        # GP after a falling enable sooner than after the carrier leaves the model's gate step negative
        write_params(path, {"enable_to_gp_ps": 70})
    elif case == "no_value":
        write_params(path, extra="ron_n_ohm\n")
    elif case == "unknown":
        write_params(path, extra="ron_x_ohm 5\n")
    elif case == "lacking":
        write_params(path, drop="line_fall_07_ps")
    result = run(model, f"+params={path}", "+cycles=2")
    assert result.returncode != 0
    assert "pout_dbm" not in result.stdout


@pytest.fixture(scope="module")
def sequence(tmp_path_factory):
    program = tmp_path_factory.mktemp("sequence") / "sequence.vvp"
    compile_sources(["rtl/trim_search.sv", "model/yerlin_model.sv", "model/sequence_bench.sv"], program)
    return program


def clear_gap_ps(params, changes=None):
    """GP rise minus GN rise after en_late falls with the carriers stopped high in MODE 1."""
    values = {line.split()[0]: float(line.split()[1]) for line in params.read_text().splitlines()
              if line and not line.startswith("#")}
    values.update(changes or {})
    return (values["clear_high_ps"] + values["enable_to_gp_ps"]) - (values["clear_low_ps"] + values["enable_to_gn_ps"])


# Seed 5 stops the carrier high in MODE 1 at the second of four enables, seed 11 at the fourth. A low
# clear 400 ps after en_late, as before it waited for gate_nand, turns MN1 on while MP4 still conducts.
@pytest.mark.parametrize("seed", [5, 11])
@pytest.mark.parametrize("changes", [{"clear_low_ps": 400}, {"clear_low_ps": 400, "enable_to_gp_ps": 612.5}])
def test_sequence_both_on_follows_the_clear_order(sequence, tmp_path, seed, changes):
    params = write_params(tmp_path / "model.params", changes)
    result = run(sequence, f"+params={params}", "+events=4", f"+seed={seed}")
    assert result.returncode == 0
    values = figures(result.stdout)
    assert values["wrong_states"] == 0
    # Each stack passes 10 mA a part of its gate edge ahead of the gate's mid-swing crossing
    assert clear_gap_ps(params) < values["both_on_ps_max"] < clear_gap_ps(params) + 25


def test_sequence_both_on_without_overlap(sequence, tmp_path):
    # The low latch clears after GP has risen, so MN1 turns on with MP4 already off
    params = write_params(tmp_path / "model.params", {"clear_low_ps": 700})
    result = run(sequence, f"+params={params}", "+events=4", "+seed=5")
    assert result.returncode == 0
    assert clear_gap_ps(params) < 0
    assert figures(result.stdout)["both_on_ps_max"] < 20


def test_records_read_corners(tmp_path):
    from model import records

    table = tmp_path / "values.csv"
    table.write_text("row,where,value,unit,netlist\nrecord_pout_model,vddh_2v28,11.1,dBm,schematic\n"
                     "record_pout_model,vddh_2v52,12.0,dBm,schematic\n")
    values = records.corner_values(table)
    assert values["record_pout_model"] == {"vddh_2v28": 11.1, "vddh_2v52": 12.0}
    with pytest.raises(records.RecordError):
        records.supply_records(table)
