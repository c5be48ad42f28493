# ------------------------------------------------------------------------------
# test_datasheet_tables.py    datasheet tables from a known sign-off excerpt
# ------------------------------------------------------------------------------

import json
import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(ROOT, "tools", "datasheet_tables.py")
sys.path.insert(0, os.path.join(ROOT, "tools"))

import datasheet_tables as dt  # noqa: E402

FIRST_CONFIG = "tests/cases/datasheet_firstcascade.toml"
INTEGRATOR_CONFIG = "tests/cases/datasheet_integrator1.toml"
RUN = "test run of the excerpt"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
MODEL_RUNS = ["tt", "ss_hot", "tt_sample_1", "tt_sample_2"]


# ==============================================================================
# Helpers
# ==============================================================================

def signoff_folder(tmp_path, name):
    """A signoff output folder of a configuration, from the flat case files."""
    target = tmp_path / name
    (target / "spec").mkdir(parents=True)
    shutil.copy(os.path.join(CASES, f"datasheet_{name}_values.csv"), target / "spec" / "values.csv")
    shutil.copy(os.path.join(CASES, f"datasheet_{name}_report.json"), target / "report.json")
    if name == "firstcascade":
        for run in MODEL_RUNS:
            (target / "spec" / "model" / run).mkdir(parents=True)
            shutil.copy(os.path.join(CASES, f"datasheet_model_{run}.log"),
                        target / "spec" / "model" / run / "command.log")
    return target


@pytest.fixture
def first(tmp_path):
    return signoff_folder(tmp_path, "firstcascade")


@pytest.fixture
def integrator(tmp_path):
    return signoff_folder(tmp_path, "integrator1")


def edit_values(folder, change):
    path = folder / "spec" / "values.csv"
    path.write_text(change(path.read_text()))


def run_script(tmp_path, first, integrator, configs=True):
    out = tmp_path / "tables.rst"
    arguments = [sys.executable, SCRIPT, "--firstcascade", str(first), "--integrator1", str(integrator),
                 "--run", RUN, "--out", str(out)]
    if configs:
        arguments += ["--firstcascade-config", FIRST_CONFIG, "--integrator1-config", INTEGRATOR_CONFIG]
    done = subprocess.run(arguments, capture_output=True, text=True)
    return done, out


def document(tmp_path, first, integrator):
    done, out = run_script(tmp_path, first, integrator)
    assert done.returncode == 0, done.stderr
    return out.read_text()


def layout(first, integrator):
    return dt.tables(dt.load(first, "firstcascade", FIRST_CONFIG, ROOT),
                     dt.load(integrator, "integrator1", INTEGRATOR_CONFIG, ROOT))


def section(text, title):
    start = text.index(title)
    following = text.find("\n\n", text.index("list-table", start))
    end = text.find("\n-----", following)
    return text[start:end if end > 0 else None]


def table_rows(text):
    """Cells of each list-table row, header first."""
    rows = []
    for line in text.splitlines():
        if line.startswith("   * -"):
            rows.append([line[6:].strip()])
        elif line.startswith("     -") and rows:
            rows[-1].append(line[6:].strip())
    return rows


def row_of(text, name):
    rows = table_rows(text)
    header = rows[0]
    for row in rows[1:]:
        if f"``{name}``" in row:
            return dict(zip(header, row))
    raise AssertionError(f"no row {name}")


def line_of(tables, name):
    for lines in list(tables.groups.values()) + [tables.integrator]:
        for line in lines:
            if line.name == name:
                return line
    raise AssertionError(f"no line {name}")


# ==============================================================================
# Known answers
# ==============================================================================

def test_values_land_in_their_corner_columns(tmp_path, first, integrator):
    text = section(document(tmp_path, first, integrator), "5.2 Conversion")
    assert table_rows(text)[0] == ["Row", "Parameter"] + CORNERS + ["Limit", "Unit"]
    row = row_of(text, "sndr_h")
    assert [row[corner] for corner in CORNERS] == ["82.72", "83.58", "82.59", "83.15"]
    assert row["Limit"] == "≥ 78"
    assert row["Unit"] == "dB"


def test_file_order_does_not_change_the_tables(tmp_path, first, integrator):
    forward = document(tmp_path, first, integrator).split("\n", 8)[8]
    edit_values(first, lambda text: "\n".join([text.splitlines()[0]] + text.splitlines()[:0:-1]) + "\n")
    assert document(tmp_path, first, integrator).split("\n", 8)[8] == forward


def test_amplifier_gain_by_corner(tmp_path, first, integrator):
    row = row_of(section(document(tmp_path, first, integrator), "5.4 Amplifiers"), "gain_ota1")
    assert [row[corner] for corner in CORNERS] == ["86.49", "81.77", "72.66", "89.23"]


def test_condition_goes_to_its_corner(tmp_path, first, integrator):
    text = document(tmp_path, first, integrator)
    noise = row_of(section(text, "5.3 Noise and offsets"), "noise_h")
    assert [noise[corner] for corner in CORNERS] == ["13.57", "", "", "14.05"]
    assert noise["Parameter"].endswith("(temp=70)")
    margin = row_of(section(text, "5.4 Amplifiers"), "pm_ota1_l")
    assert [margin[corner] for corner in CORNERS] == ["77.1", "77.5", "", ""]
    assert margin["Parameter"].endswith("(modeh=0)")


def test_each_condition_has_its_own_line(first, integrator):
    edit_values(first, lambda text: text + "noise_h,tt temp=0,12.5,uV,schematic\n")
    lines = [line for line in layout(first, integrator).groups["noise"] if line.name == "noise_h"]
    assert {line.conditions: dt.cell_text(line, "tt") for line in lines} == {
        ("temp=70",): "13.57", ("temp=0",): "12.50"}


def test_mismatch_samples_summarised(first, integrator):
    line = line_of(layout(first, integrator), "sndr_h_mismatch")
    assert line.kind == "samples"
    assert dt.cell_text(line, "tt") == "82.76 to 83.26 (4 samples)"
    assert dt.cell_text(line, "ss_cold") == ""


def test_mismatch_samples_in_either_order(first, integrator):
    edit_values(first, lambda text: text.replace("sample 4,83.2564", "sample 4,82.5").replace(
        "sample 7,82.7551", "sample 7,83.5"))
    line = line_of(layout(first, integrator), "sndr_h_mismatch")
    assert dt.cell_text(line, "tt") == "82.50 to 83.50 (4 samples)"


def test_three_sigma_bounds(tmp_path, first, integrator):
    row = row_of(section(document(tmp_path, first, integrator), "5.3 Noise and offsets"), "comp_offset")
    assert row["tt"] == "-12.47 to 14.33 (±3 sigma, 30 samples)"

    edit_values(first, lambda text: text.replace("-12.473108429543998", "-15.5").replace(
        "14.328997129544", "11.25"))
    line = line_of(layout(first, integrator), "comp_offset")
    assert dt.cell_text(line, "tt") == "-15.50 to 11.25 (±3 sigma, 30 samples)"


def test_limits_and_marks(tmp_path, first, integrator):
    text = document(tmp_path, first, integrator)
    stretch = row_of(section(text, "5.2 Conversion"), "sndr_h_stretch")
    assert stretch["Limit"] == "≥ 84 (stretch)"
    assert stretch["tt"] == "82.72\\*" and stretch["ss_hot"] == "82.59\\*"
    gain = row_of(section(text, "5.5 E1 weight"), "interstage_gain")
    assert gain["Limit"] == "0.97 to 1.03"
    assert gain["tt"] == "0.9999" and gain["ss_cold"] == "1.000"

    spec = {"min": 0.97, "max": 1.03}
    assert dt.outside(spec, [0.96]) and dt.outside(spec, [1.04])
    assert not dt.outside(spec, [0.98, 1.02])
    assert dt.format_limit({"max": 16}) == "≤ 16"
    assert dt.format_limit({}) == ""


def test_integrator_table_has_its_own_corners(tmp_path, first, integrator):
    text = section(document(tmp_path, first, integrator), "First integrator, extracted layout")
    assert table_rows(text)[0] == ["Row", "Parameter", "tt", "ss_hot", "ff_cold", "Limit", "Unit"]
    row = row_of(text, "settle_h")
    assert [row["tt"], row["ss_hot"], row["ff_cold"]] == ["0.0001170", "0.001121", "0.0002805"]
    assert "extracted layout in the integrator1 configuration of the test run" in text


def test_sentences_name_run_and_source(tmp_path, first, integrator):
    text = document(tmp_path, first, integrator)
    conversion = section(text, "5.2 Conversion")
    assert "real-number model with parameters from block simulations on the transistor netlists" in conversion
    assert f"the firstcascade configuration of the {RUN}" in conversion
    support = section(text, "5.7 Clocks")
    assert "come from the project's own commands (no netlist) in the firstcascade configuration" in support
    assert "come from the transistor netlists (schematic, with the first integrator's extraction in every bench that holds OTA1 or its network) in the firstcascade configuration" in section(text, "5.4 Amplifiers")


def test_header_names_command_and_run(tmp_path, first, integrator):
    lines = document(tmp_path, first, integrator).splitlines()
    assert lines[1].startswith(".. datasheet_tables.rst")
    assert lines[3] == f".. Generated from the {RUN} by"
    assert lines[4].startswith("..   python3 tools/datasheet_tables.py --firstcascade")
    assert "--run 'test run of the excerpt'" in lines[4]


def test_format_value():
    assert dt.format_value(82.7198, "dB") == "82.72"
    assert dt.format_value(-0.554276, "dB") == "-0.55"
    assert dt.format_value(64.2242, "deg") == "64.2"
    assert dt.format_value(0.000116958, "%") == "0.0001170"
    assert dt.format_value(906.388, "ohm") == "906.4"
    assert dt.format_value(0.999992, "") == "1.000"
    assert dt.format_value(0.999869, "") == "0.9999"
    assert dt.format_value(0.0, "") == "0"
    assert dt.format_value(-0.0, "") == "0"
    assert dt.format_value(2.5e-6, "A") == "2.500e-06"


def test_every_excerpt_row_placed(first, integrator):
    tables = layout(first, integrator)
    assert tables.other == []
    assert tables.corners == CORNERS


def test_real_configuration_places_the_excerpt(tmp_path, first, integrator):
    done, out = run_script(tmp_path, first, integrator, configs=False)
    assert done.returncode == 0, done.stderr
    assert f"Every row of the {RUN} is placed in a table above." in out.read_text()


# ==============================================================================
# Other rows
# ==============================================================================

def test_unknown_corner_goes_to_other_rows(tmp_path, first, integrator):
    edit_values(first, lambda text: text + "sndr_h,xx_warm,79.5,dB,schematic\n")
    tables = layout(first, integrator)
    assert [(entry.row, entry.where, entry.value) for _, entry, _ in tables.other] == [("sndr_h", "xx_warm", 79.5)]
    assert "xx_warm" not in tables.corners
    text = document(tmp_path, first, integrator)
    assert "xx_warm" not in section(text, "5.2 Conversion")
    assert row_of(section(text, "Other rows"), "sndr_h")["Value"] == "79.50"


def test_unknown_row_goes_to_other_rows(tmp_path, first, integrator):
    edit_values(first, lambda text: text + "mystery,tt,1.5,,schematic\n")
    row = row_of(section(document(tmp_path, first, integrator), "Other rows"), "mystery")
    assert row["Configuration"] == "firstcascade" and row["Value"] == "1.500" and row["Limit"] == ""


def test_row_in_no_group_goes_to_other_rows(tmp_path, first, integrator):
    edit_values(first, lambda text: text + "spare_margin,ss_hot,0.5,V,schematic\n")
    row = row_of(section(document(tmp_path, first, integrator), "Other rows"), "spare_margin")
    assert row["Where"] == "ss\\_hot" and row["Limit"] == "≥ 1"


def test_unknown_where_form_goes_to_other_rows(first, integrator):
    edit_values(first, lambda text: text + "sndr_h,tt at 3 V,80.5,dB,schematic\n")
    assert [entry.where for _, entry, _ in layout(first, integrator).other] == ["tt at 3 V"]


def test_integrator_unknown_corner_goes_to_other_rows(first, integrator):
    edit_values(integrator, lambda text: text + "settle_h,ss_cold,0.002,%,layout\n")
    other = layout(first, integrator).other
    assert [(configuration, entry.where) for configuration, entry, _ in other] == [("integrator1", "ss_cold")]


# ==============================================================================
# Bad inputs
# ==============================================================================

def assert_fails(tmp_path, first, integrator):
    with pytest.raises(dt.TableError):
        layout(first, integrator)
    done, out = run_script(tmp_path, first, integrator)
    assert done.returncode != 0
    assert "datasheet_tables:" in done.stderr
    assert not out.exists()


def test_missing_values_fail(tmp_path, first, integrator):
    (first / "spec" / "values.csv").unlink()
    assert_fails(tmp_path, first, integrator)


def test_missing_report_fails(tmp_path, first, integrator):
    (integrator / "report.json").unlink()
    assert_fails(tmp_path, first, integrator)


def test_swapped_folders_fail(tmp_path, first, integrator):
    assert_fails(tmp_path, integrator, first)


def test_report_without_verdict_fails(tmp_path, first, integrator):
    (first / "report.json").write_text(json.dumps({"name": "firstcascade"}))
    assert_fails(tmp_path, first, integrator)


@pytest.mark.parametrize("change", [
    lambda text: text.replace(",netlist", ",source"),
    lambda text: text.replace("row,where,value", "row,where,figure"),
    lambda text: text.replace("82.7198", "abc"),
    lambda text: text.replace("82.7198", "nan"),
    lambda text: text.replace("82.7198", ""),
    lambda text: text.replace("power_h,tt,231.716,uW,schematic", "power_h,tt,231.716,uW,schematic,extra"),
    lambda text: text.replace("power_h,tt,231.716,uW,schematic", "power_h,tt,231.716,uW"),
    lambda text: text.replace("power_h,tt,231.716,uW,schematic", "power_h,tt,231.716,uW,"),
    lambda text: text + "sndr_h,tt,80.0,dB,schematic\n",
    lambda text: text + "sndr_h_mismatch,tt sample 7,80.0,dB,schematic\n",
    lambda text: text.replace("231.716,uW", "231.716,mW"),
    lambda text: text.splitlines()[0] + "\n",
    lambda text: "",
], ids=["no netlist", "no value", "abc", "nan", "empty value", "extra field", "short line",
        "empty netlist", "corner twice", "sample twice", "unit", "header only", "empty file"])
def test_garbled_values_fail(tmp_path, first, integrator, change):
    edit_values(first, change)
    assert_fails(tmp_path, first, integrator)


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(dt.TableError):
        dt.read_config("tests/cases/datasheet_nothing.toml", ROOT)
    broken = tmp_path / "broken.toml"
    broken.write_text('include = "tests/cases/datasheet_nothing.limits.toml"\n')
    with pytest.raises(dt.TableError):
        dt.read_config(broken, ROOT)


def test_text_limit_fails(tmp_path):
    config = tmp_path / "text_limit.toml"
    config.write_text('[[corner]]\nname = "tt"\n\n[[spec]]\nname = "sndr_h"\nmin = "78"\n')
    with pytest.raises(dt.TableError):
        dt.read_config(config, ROOT)


# ==============================================================================
# Figures of the model bench
# ==============================================================================

def model_log(folder, run):
    return folder / "spec" / "model" / run / "command.log"


def test_model_figures_by_corner_and_samples(tmp_path, first, integrator):
    rows = {row[0]: row for row in table_rows(section(document(tmp_path, first, integrator),
                                                       "5.8 Further model figures"))}
    header = rows["Figure"]
    assert header[2:] == ["tt", "ss_hot", "Mismatch samples", "Unit"]
    assert rows["``sndr_h_clean_db``"][2:5] == ["88.19", "87.70", "87.46 to 88.43 (2 samples)"]
    assert rows["``c_v``"][2:5] == ["0.9931", "0.9979", "0.9927 to 0.9945 (2 samples)"]
    assert rows["``cmp1_offset_mv``"][4] == "-7.050 to 5.880 (2 samples)"
    assert rows["``circuit_noise_l_uv``"][2:5] == ["13.43", "14.20", ""]


def test_model_samples_in_either_order(tmp_path, first, integrator):
    one, two = model_log(first, "tt_sample_1"), model_log(first, "tt_sample_2")
    first_text, second_text = one.read_text(), two.read_text()
    one.write_text(second_text)
    two.write_text(first_text)
    rows = {row[0]: row for row in table_rows(section(document(tmp_path, first, integrator),
                                                       "5.8 Further model figures"))}
    assert rows["``c_v``"][4] == "0.9927 to 0.9945 (2 samples)"


@pytest.mark.parametrize("text", ["c_v = abc\n", "c_v = nan\n", "c_v 0.99\n", "c_v = 0.99\nc_v = 0.98\n", ""])
def test_garbled_model_log_fails(tmp_path, first, integrator, text):
    model_log(first, "ss_hot").write_text(text)
    done, out = run_script(tmp_path, first, integrator)
    assert done.returncode == 1
    assert "command.log" in done.stderr
    assert not out.exists()


def test_missing_model_runs_fail(tmp_path, first, integrator):
    shutil.rmtree(first / "spec" / "model")
    done, out = run_script(tmp_path, first, integrator)
    assert done.returncode == 1 and "model is missing" in done.stderr
    assert not out.exists()


def test_model_run_at_unknown_corner_fails(tmp_path, first, integrator):
    shutil.copytree(first / "spec" / "model" / "tt", first / "spec" / "model" / "xx_warm")
    done, _ = run_script(tmp_path, first, integrator)
    assert done.returncode == 1 and "xx_warm" in done.stderr
