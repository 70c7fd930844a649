import json
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from lomda import model_records
from lomda.model_records import Corner, Point, RecordError, Spectrum

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
# The parameters of the model when the fit case was taken. The model gains parameters as the fit
# grows, so the cases do not read the live source.
PARAMETERS = ("gain", "pole1_hz", "pole2_hz", "pole2_q", "zero1_s", "zero2_s", "slew_rate", "offset",
              "half_gain_low", "half_gain_high", "loss_power_low", "loss_power_high", "node_pole_hz", "cin",
              "gin", "rout", "swing_high", "swing_low", "cm_gain", "cm_pole_hz", "cm_offset")
GAIN, SWING_LOW, ROUT = 1463.8, 0.09709, 447.42


LOAD = "* normal-mode load\ncloadp outp 0 2p\ncloadn outn 0 2p\nxwire_outp outp 0 cparasitic C=30f"


def corner_folder(tmp_path, fit="model_records_fit.json", header="model_records_header.spice"):
    folder = tmp_path / "ss_hot"
    folder.mkdir()
    shutil.copy(CASES / header, folder / "header.spice")
    shutil.copy(CASES / fit, folder / "fit.json")
    shutil.copy(CASES / "model_records_thd.sp", folder / "thd_transistors.sp")
    return folder


# header and fit

def test_header_gives_corner_supply_and_temperature():
    assert model_records.read_header(CASES / "model_records_header.spice") == ("ss_hot", 1.08, 85.0)


@pytest.mark.parametrize("drop", [".temp", ".param vdd", "* ss_hot", ".lib"])
def test_header_without_a_setting_fails(tmp_path, drop):
    text = (CASES / "model_records_header.spice").read_text()
    path = tmp_path / "header.spice"
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith(drop)) + "\n")
    with pytest.raises(RecordError):
        model_records.read_header(path)


def test_missing_header_fails(tmp_path):
    with pytest.raises(RecordError, match="missing"):
        model_records.read_header(tmp_path / "header.spice")


def test_model_source_declares_the_swing_and_slew():
    names = model_records.model_parameters(ROOT / model_records.MODEL_SOURCE)
    assert {"gain", "slew_rate", "swing_high", "swing_low", "rout"} <= set(names)


def test_module_without_parameters_fails(tmp_path):
    path = tmp_path / "empty.va"
    path.write_text("module empty(a);\n    inout a;\nendmodule\n")
    with pytest.raises(RecordError, match="no parameter"):
        model_records.model_parameters(path)


def test_fit_reads_every_parameter():
    fit = model_records.read_fit(CASES / "model_records_fit.json", PARAMETERS)
    assert fit["gain"] == pytest.approx(GAIN)
    assert fit["swing_low"] == pytest.approx(SWING_LOW)


def test_garbled_fit_fails():
    with pytest.raises(RecordError, match="not JSON"):
        model_records.read_fit(CASES / "model_records_truncated.json", PARAMETERS)


def test_missing_fit_fails(tmp_path):
    with pytest.raises(RecordError, match="missing"):
        model_records.read_fit(tmp_path / "fit.json", PARAMETERS)


def test_fit_without_a_parameter_fails(tmp_path):
    fit = json.loads((CASES / "model_records_fit.json").read_text())
    del fit["slew_rate"]
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(fit))
    with pytest.raises(RecordError, match="slew_rate"):
        model_records.read_fit(path, PARAMETERS)


@pytest.mark.parametrize("value", ["NaN", "null", '"fast"', "true"])
def test_fit_with_a_value_that_is_no_number_fails(tmp_path, value):
    text = re.sub(r'"rout": [^,\n]+', f'"rout": {value}', (CASES / "model_records_fit.json").read_text())
    path = tmp_path / "fit.json"
    path.write_text(text)
    with pytest.raises(RecordError, match="rout"):
        model_records.read_fit(path, PARAMETERS)


def test_corner_joins_header_fit_and_load(tmp_path):
    corner = model_records.read_corner(corner_folder(tmp_path), PARAMETERS)
    assert (corner.name, corner.vdd, corner.temp) == ("ss_hot", 1.08, 85.0)
    assert corner.fit["rout"] == pytest.approx(ROUT)
    assert corner.load.splitlines() == ["* normal-mode load", "cloadp outp 0 2p", "cloadn outn 0 2p",
                                        "xwire_outp outp 0 cparasitic C=30f", "xwire_outn outn 0 cparasitic C=30f"]


# output load

def test_load_without_its_mark_or_lines_fails(tmp_path):
    text = (CASES / "model_records_thd.sp").read_text()
    path = tmp_path / "thd_transistors.sp"
    path.write_text(text.replace("* normal-mode load\n", ""))
    with pytest.raises(RecordError, match="no line"):
        model_records.read_load(path)
    path.write_text(text.replace("* normal-mode load\n", "* normal-mode load\n\n"))
    with pytest.raises(RecordError, match="nothing below"):
        model_records.read_load(path)
    with pytest.raises(RecordError, match="missing"):
        model_records.read_load(tmp_path / "none.sp")


def test_load_in_words():
    assert model_records.load_summary(LOAD) == "2 pF, 30 fF of wire"
    window = LOAD + "\nxcut outp outn vdd 0 lomda_window_cut"
    assert model_records.load_summary(window) == "2 pF, 30 fF of wire, xcut"
    off = LOAD + "\nxwindow vdd 0 outp outn cmp_clk ten tenb tail_hi tail_lo th_hi th_lo hi lo lomda_window" \
        "\n.nodeset v(xwindow.xhi.q)=0\nrthp vdd th_hi 2.7k"
    assert model_records.load_summary(off) == "2 pF, 30 fF of wire, the window, off"
    # the window on OUTN alone is no load on OUTP
    other = LOAD + "\nxwindow vdd 0 outn outn cmp_clk ten tenb tail_hi tail_lo th_hi th_lo hi lo lomda_window"
    assert model_records.load_summary(other) == "2 pF, 30 fF of wire"
    with pytest.raises(RecordError, match="nothing on OUTP"):
        model_records.load_summary("* normal-mode load\ncloadn outn 0 2p")


def test_fit_at_another_supply_fails(tmp_path):
    folder = corner_folder(tmp_path)
    fit = json.loads((folder / "fit.json").read_text()) | {"vdd": 1.2}
    (folder / "fit.json").write_text(json.dumps(fit))
    with pytest.raises(RecordError, match="1.2 V"):
        model_records.read_corner(folder, PARAMETERS)


# signoff tables and limits

def test_values_by_corner():
    assert model_records.read_values(CASES / "model_records_values.csv", "thd") == {"tt": -88.5549, "ss_hot": -73.2}


def test_gain4_values_by_corner():
    found = model_records.read_values(CASES / "model_records_values.csv", "thd_gain4", "gain=1")
    assert found == {"tt": -85.6265, "ss_hot": -71.9}


def test_thd_rows_are_read_for_both_gains():
    assert model_records.THD_ROWS == {2.0: ("thd", ""), 4.0: ("thd_gain4", "gain=1")}


@pytest.mark.parametrize("row, setting", [("thd_gain4", ""), ("thd", "gain=1")])
def test_values_at_another_setting_fail(row, setting):
    with pytest.raises(RecordError, match="was expected"):
        model_records.read_values(CASES / "model_records_values.csv", row, setting)


def test_values_with_a_word_for_a_figure_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text((CASES / "model_records_values.csv").read_text().replace("-73.2,dBc", "failed,dBc", 1))
    with pytest.raises(RecordError, match="ss_hot"):
        model_records.read_values(path, "thd")


def test_limits_are_the_specification_rows():
    assert model_records.thd_limits(ROOT / model_records.LIMITS) == (-70.0, -76.0)


# decks

def deck_text(gain, vpp=1.0):
    return model_records.deck(corner("tt"), PARAMETERS, ROOT, gain, 250e3, vpp, 8, 1000, "test")


@pytest.mark.parametrize("gain, setting, source", [(2.0, 0, 0.125), (4.0, 1, 0.0625)])
def test_deck_sets_the_gain_and_the_source_for_1_vpp(gain, setting, source):
    text = deck_text(gain)
    assert re.search(rf"^vinp inp_s 0 sin\(0\.2 {source} 250000\)$", text, re.M)
    assert re.search(rf"^vinn inn_s 0 sin\(0\.2 -{source} 250000\)$", text, re.M)
    assert re.findall(r"^\.param gain=(\S+)$", text, re.M) == [str(setting)]


def test_gain4_deck_scales_the_source_with_the_output():
    assert re.search(r"^vinp inp_s 0 sin\(0\.2 0\.0875 ", deck_text(4.0, 1.4), re.M)


def test_gain_parameter_follows_the_default():
    # ngspice keeps the last .param of a name, and normal_mode.inc holds gain=0
    text = deck_text(4.0)
    assert text.index(".param gain=1") > text.index("benches/normal_mode.inc")
    assert "\n.param gain=0" in (ROOT / "benches" / "normal_mode.inc").read_text()


def test_deck_has_no_gain_but_two_and_four():
    with pytest.raises(KeyError):
        deck_text(3.0)


def sine(amplitude, f0=250e3, cycles=10):
    time = np.linspace(0, cycles / f0, cycles * 1000 + 1)
    return time, amplitude * np.sin(2 * np.pi * f0 * time)


def test_output_at_its_target_is_measured():
    point = model_records.measure("tt", 4.0, 250e3, 1.0, *sine(0.5), 8)
    assert (point.gain, point.target_vpp) == (4.0, 1.0)
    assert point.vpp == pytest.approx(1.0, rel=1e-3)


def test_output_at_half_its_target_fails():
    # the gain-4 source left at a gain of 2 gives half the output
    with pytest.raises(RecordError, match="0.500 Vpp, off its target"):
        model_records.measure("tt", 4.0, 250e3, 1.0, *sine(0.25), 8)


def test_jobs_cover_both_gains():
    found = model_records.jobs([corner("tt"), corner("ss_hot")])
    sweeps = len(model_records.FREQUENCIES_HZ) + len(model_records.AMPLITUDES_VPP) - 1
    for gain in (2.0, 4.0):
        assert len([job for job in found if job.gain == gain and job.kind != "long"]) == 2 * sweeps
    assert [(job.corner.name, job.gain) for job in found if job.kind == "long"] == [("tt", 2.0), ("tt", 4.0)]
    assert found[0].kind == "long"


# spectrum

def test_long_spectrum_finds_a_known_harmonic():
    f0, cycles = 250e3, 40
    time = np.linspace(0, (cycles + 2) / f0, (cycles + 2) * 500 + 1)
    phase = 2 * np.pi * f0 * time
    signal = 0.5 * np.sin(phase) + 0.5 * 10 ** (-80 / 20) * np.sin(3 * phase + 0.3)
    result = model_records.long_spectrum(time, signal, f0, cycles, 64)
    assert result.harmonics_dbc[3] == pytest.approx(-80, abs=0.01)
    assert result.harmonics_dbc[2] < -150
    assert result.floor_dbc < -150
    assert result.vpp == pytest.approx(1.0, rel=1e-6)


# document

def corner(name):
    fit = json.loads((CASES / "model_records_fit.json").read_text())
    return Corner(name, 1.08, 85.0, Path("header.spice"), fit, LOAD)


def points(names, thd):
    found = []
    for gain in (2.0, 4.0):
        for name in names:
            for frequency in model_records.FREQUENCIES_HZ:
                found.append(Point(name, gain, frequency, 1.0, 1.0, thd(name, gain, frequency, 1.0), {3: -90.0}))
            for vpp in model_records.AMPLITUDES_VPP:
                if vpp != 1.0:
                    found.append(Point(name, gain, model_records.TONE_HZ, vpp, vpp,
                                       thd(name, gain, model_records.TONE_HZ, vpp), {}))
    return found


LONG = {2.0: Spectrum(np.arange(4.0), np.zeros(4), {2: -180.0, 3: -94.5}, -211.8, -154.5, 251.25e3, 1.0, 200),
        4.0: Spectrum(np.arange(4.0), np.zeros(4), {2: -175.0, 3: -91.5}, -209.3, -150.5, 248.75e3, 0.999, 200)}
TRANSISTORS = {2.0: {"tt": -88.6, "ss_hot": -73.2}, 4.0: {"tt": -85.6, "ss_hot": -71.9}}


def test_document_lists_misses_and_the_comparison():
    names = ["tt", "ss_hot"]
    records = points(names, lambda name, gain, f, vpp: -65.0 if (name, gain, vpp) == ("ss_hot", 4.0, 1.4) else -90.0)
    text = model_records.document([corner(name) for name in names], {"tt": 0.88}, {"tt": 1.32}, records, LONG,
                                  TRANSISTORS, (-70.0, -76.0), Path("fit"), Path("thd"), 600)
    assert "   * - ss_hot\n     - 4\n     - 250\n     - 1.4\n     - -65.0" in text
    assert ("   * - ss_hot\n     - 2\n     - -90.0\n     - met, stretch met\n     - -73.2\n"
            "     - met, stretch missed") in text
    assert ("   * - ss_hot\n     - 4\n     - -90.0\n     - met, stretch met\n     - -71.9\n"
            "     - met, stretch missed") in text
    assert "not read" in text
    assert ("   * - THD against the transistors at 1 Vpp, 250 kHz (dB)\n     - 1.3\n     - not read" in text)
    assert ("   * - Load on each output beside the network\n     - 2 pF, 30 fF of wire\n"
            "     - 2 pF, 30 fF of wire") in text
    assert "``fit``" in text and "``thd``" in text
    assert "``thd`` at a gain of 2 and ``thd_gain4`` at a gain of 4" in text
    assert "-94.5" in text and "-211.8" in text and "-91.5" in text and "-209.3" in text


def test_document_names_the_gain_of_every_table():
    records = points(["tt"], lambda name, gain, f, vpp: -90.0 if gain == 2.0 else -86.0)
    text = model_records.document([corner("tt")], {}, {}, records, LONG, TRANSISTORS, (-70.0, -76.0), Path("fit"),
                                  Path("thd"), 60)
    for gain, figure in (("2", "-90.0"), ("4", "-86.0")):
        frequency = text.index(f"At 1 Vpp differential output and a gain of {gain} (dBc).")
        amplitude = text.index(f"At 250 kHz and a gain of {gain} (dBc).")
        for start in (frequency, amplitude):
            table = text[start:text.index("\n\n", text.index(":header-rows:", start) + 20)]
            assert f"     - {figure}" in table
    assert text.index("a gain of 2 (dBc)") < text.index("a gain of 4 (dBc)")
    assert "one fit at each corner serves both gains" in text
    assert "   * - Harmonic\n     - Gain 2 (dBc)\n     - Gain 4 (dBc)" in text
    assert "At a gain of 4 the model reads lower than the transistors, by 0.4 dB." in text


def test_document_without_transistors_says_so():
    records = points(["tt"], lambda name, gain, f, vpp: -90.0)
    text = model_records.document([corner("tt")], {}, {}, records, LONG, {}, (-70.0, -76.0), Path("fit"), None, 60)
    assert "was not run" in text
    assert "     - not run\n     - not run" in text
    assert "No point of either sweep" in text


@pytest.mark.parametrize("gain", [2.0, 4.0])
def test_document_with_a_point_missing_fails(gain):
    records = [point for point in points(["tt"], lambda name, g, f, vpp: -90.0)
               if (point.gain, point.frequency_hz) != (gain, 2e6)]
    with pytest.raises(KeyError):
        model_records.document([corner("tt")], {}, {}, records, LONG, {}, (-70.0, -76.0), Path("fit"), None, 60)


def test_document_names_a_failed_signoff_run():
    records = points(["tt"], lambda name, gain, f, vpp: -90.0)
    text = model_records.document([corner("tt")], {}, {}, records, LONG, TRANSISTORS, (-70.0, -76.0), Path("fit"),
                                  Path("thd"), 60, {"thd": 1})
    assert "thd bench ended with status 1" in text


def test_document_without_the_long_spectrum_says_so():
    records = points(["ss_hot"], lambda name, gain, f, vpp: -80.0)
    assert [job.kind for job in model_records.jobs([corner("ss_hot")])].count("long") == 0
    text = model_records.document([corner("ss_hot")], {}, {}, records, {}, {}, (-70.0, -76.0), Path("fit"), None,
                                  60)
    assert "The long spectrum at tt was not run" in text


def test_plots_draw_both_gains(tmp_path):
    records = points(["tt"], lambda name, gain, f, vpp: -90.0 if gain == 2.0 else -86.0)
    long = {gain: Spectrum(np.arange(64.0) * 25e3, -100 - np.arange(64.0), {3: -90.0}, -150.0, -120.0, 25e3, 1.0, 10)
            for gain in (2.0, 4.0)}
    model_records.plots([corner("tt")], records, long, (-70.0, -76.0), tmp_path, Path("fit"))
    assert sorted(path.name for path in tmp_path.iterdir()) == ["model_spectrum.png", "model_thd_amplitude.png",
                                                              "model_thd_frequency.png"]


# whole command

def test_run_at_an_unknown_corner_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    with pytest.raises(RecordError, match="unknown corners: tt_hot"):
        model_records.main(["--work", str(tmp_path / "work"), "--corners", "tt,tt_hot", "--no-thd"])
    assert not (tmp_path / "work").exists()


def test_run_without_its_fit_fails_before_simulating(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    fit_run = tmp_path / "fit"
    (fit_run / "spec" / "model").mkdir(parents=True)
    with pytest.raises(RecordError, match="tt/header.spice is missing"):
        model_records.main(["--work", str(tmp_path / "work"), "--doc", str(tmp_path / "records.rst"),
                            "--plots", str(tmp_path / "plots"), "--fit-run", str(fit_run), "--no-thd"])
    assert not (tmp_path / "records.rst").exists()
    assert not (tmp_path / "work" / "runs").exists()


def finished_runs(tmp_path, thd_rows):
    """A model bench run at ss_hot and a thd run holding only thd_rows, as signoff leaves them."""
    fit_run = tmp_path / "fit"
    folder = corner_folder(tmp_path)
    fit = json.loads((folder / "fit.json").read_text())
    fit |= {name: 1.0 for name in model_records.model_parameters(ROOT / model_records.MODEL_SOURCE) if name not in fit}
    (folder / "fit.json").write_text(json.dumps(fit))
    (fit_run / "spec" / "model").mkdir(parents=True)
    folder.rename(fit_run / "spec" / "model" / "ss_hot")
    (fit_run / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\nmodel_settling,ss_hot,0.9,%,schematic\n"
        "model_thd_error,ss_hot,1.1,dB,schematic\n")
    thd_run = tmp_path / "thd"
    (thd_run / "spec").mkdir(parents=True)
    lines = (CASES / "model_records_values.csv").read_text().splitlines()
    (thd_run / "spec" / "values.csv").write_text(
        "\n".join([lines[0], *(line for line in lines[1:] if line.split(",")[0] in thd_rows)]) + "\n")
    return fit_run, thd_run


@pytest.mark.parametrize("present, missing", [(("thd",), "thd_gain4"), (("thd_gain4",), "thd")])
def test_run_without_a_transistor_figure_fails_before_simulating(tmp_path, monkeypatch, present, missing):
    monkeypatch.chdir(ROOT)
    fit_run, thd_run = finished_runs(tmp_path, present)
    with pytest.raises(RecordError, match=f"the thd run has no {missing} figure at ss_hot"):
        model_records.main(["--work", str(tmp_path / "work"), "--doc", str(tmp_path / "records.rst"),
                            "--plots", str(tmp_path / "plots"), "--fit-run", str(fit_run), "--thd-run", str(thd_run),
                            "--corners", "ss_hot"])
    assert not (tmp_path / "records.rst").exists()
    assert not (tmp_path / "work" / "runs").exists()
