# ---------------------------------------------------------------------------
# test_records.py  model sweeps and datasheet records
# ---------------------------------------------------------------------------

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


model_records = load("model_records", ROOT / "model/records.py")
bench_records = load("bench_records", ROOT / "bench/records.py")


# ---------------------------------------------------------------------------
# Model sweep
# ---------------------------------------------------------------------------

def test_settling_and_measuring_periods():
    assert model_records.periods(0.1e6) == (1, 2)
    assert model_records.periods(2e6) == (20, 4)
    assert model_records.periods(100e6) == (1000, 200)


def test_read_run():
    text = "gain_db = -1.782400\nphase_deg = 38.6\npad_gain_db = -46.9\n"
    assert model_records.read_run(text, ("gain_db", "pad_gain_db")) == {"gain_db": -1.7824, "pad_gain_db": -46.9}
    for garbled in ("phase_deg = 1\n", "gain_db = x\n", "gain_db = nan\n", "gain_db = 1\ngain_db = 2\n"):
        with pytest.raises(model_records.RecordError):
            model_records.read_run(garbled, ("gain_db",))


def rows(positive, image, corner="tt_27C_1v20", frequencies=(0.2e6, 0.5e6, 2e6, 10e6, 20e6), code=7):
    found = []
    for frequency, up, down in zip(frequencies, positive, image):
        for sign, gain in ((1, up), (-1, down)):
            found.append({"corner": corner, "trim_code": code, "tap": 0, "frequency_hz": frequency, "sign": sign,
                          "gain_db": gain})
    return found


def test_summary_known_answer():
    found = model_records.summary(rows([-1, -2, -1.5, -3, -9], [-80, -20, -46, -21, -60]), "tt_27C_1v20")
    assert found["least_db"] == pytest.approx(18.0)
    assert found["least_mhz"] == pytest.approx(0.5)
    assert found["irr_spot_db"] == pytest.approx(44.5)
    assert found["gain_spot_db"] == pytest.approx(-1.5)
    assert found["ripple_db"] == pytest.approx(1.5)       # points at 0.5, 2 and 10 MHz only


def test_summary_picks_the_worst_in_both_orders():
    first = model_records.summary(rows([0] * 5, [-90, -20, -40, -30, -90]), "tt_27C_1v20")
    second = model_records.summary(rows([0] * 5, [-90, -30, -40, -20, -90]), "tt_27C_1v20")
    assert (first["least_db"], first["least_mhz"]) == (pytest.approx(20.0), pytest.approx(0.5))
    assert (second["least_db"], second["least_mhz"]) == (pytest.approx(20.0), pytest.approx(10.0))


def test_summary_sign_matters():
    swapped = model_records.summary(rows([-80, -20, -46, -21, -60], [-1, -2, -1.5, -3, -9]), "tt_27C_1v20")
    assert swapped["least_db"] < 0


def test_uneven_signs_fail():
    found = rows([0] * 5, [-40] * 5)[:-1]
    with pytest.raises(model_records.RecordError, match="same points"):
        model_records.summary(found, "tt_27C_1v20")
    with pytest.raises(model_records.RecordError):
        model_records.summary(found, "ff_85C_1v32")


def test_missing_parameters_fail(tmp_path):
    with pytest.raises(model_records.RecordError, match="no model parameters"):
        model_records.packages_in(tmp_path)


def test_trim_code_of_a_package(tmp_path):
    package = tmp_path / "model_corner.sv"
    package.write_text("package ppf_corner;\n    localparam real GM = 5e-3;\n    localparam int  TRIM_CODE = 12;\n"
                       "endpackage\n")
    assert model_records.trim_code_of(package) == 12
    for garbled in ("", "    localparam int TRIM_CODE = 16;\n", "    localparam int TRIM_CODE = x;\n",
                    "    localparam int TRIM_CODE = 3;\n    localparam int TRIM_CODE = 3;\n"):
        package.write_text(f"package ppf_corner;\n{garbled}endpackage\n")
        with pytest.raises(model_records.RecordError, match="TRIM_CODE"):
            model_records.trim_code_of(package)


def test_one_code_a_corner():
    found = rows([-1, -2, -1.5, -3, -9], [-80, -20, -46, -21, -60])
    assert model_records.corner_code(found, "tt_27C_1v20") == 7
    found[3]["trim_code"] = 8
    with pytest.raises(model_records.RecordError, match="trim codes"):
        model_records.corner_code(found, "tt_27C_1v20")


# ---------------------------------------------------------------------------
# THD level sweep and mismatch samples
# ---------------------------------------------------------------------------

def test_level_deck_sets_the_amplitude():
    deck = "ac lin 1 2meg 2meg\nlet amp = 0.150 * 1.005 / pin\necho done\n"
    assert "let amp = 0.0500 * 1.005 / pin" in bench_records.level_deck(deck, 50)
    with pytest.raises(bench_records.RecordError):
        bench_records.level_deck("let amp = 0.2 / pin\n", 50)
    with pytest.raises(bench_records.RecordError):
        bench_records.level_deck(deck + deck, 50)


def test_read_levels(tmp_path):
    path = tmp_path / "levels.csv"
    path.write_text("corner,level_mv,pin_min_mv,thd_dbc,thd_diff_dbc\n"
                    "ss_m20C_1v08,50,50.25,-56.36,-85.83\nss_m20C_1v08,150,150.73,-50.15,-67.33\n")
    assert bench_records.read_levels(path) == {"ss_m20C_1v08": [(50.25, -56.36), (150.73, -50.15)]}
    path.write_text("corner,level_mv,pin_min_mv,thd_dbc,thd_diff_dbc\nss_m20C_1v08,50,x,-56,-85\n")
    with pytest.raises(bench_records.RecordError):
        bench_records.read_levels(path)
    path.write_text("corner,level_mv,pin_min_mv,thd_dbc,thd_diff_dbc\n")
    with pytest.raises(bench_records.RecordError):
        bench_records.read_levels(path)


def test_mismatch_samples(tmp_path):
    for number, (least, spot) in enumerate(((17.02, 26.4), (17.05, 26.2)), start=1):
        folder = tmp_path / "spec/mc" / f"ss_m20C_1v08_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"irr_min_db = {least}\nirr_2mhz_db = {spot}\n")
    found = bench_records.sample_figures(tmp_path, "mc", "ss_m20C_1v08")
    assert found.tolist() == [[17.02, 26.4], [17.05, 26.2]]

    (tmp_path / "spec/mc/ss_m20C_1v08_sample_2/post.log").write_text("irr_min_db = 17.05\n")
    with pytest.raises(bench_records.RecordError):
        bench_records.sample_figures(tmp_path, "mc", "ss_m20C_1v08")
    with pytest.raises(bench_records.RecordError):
        bench_records.sample_figures(tmp_path, "mc", "ff_85C_1v32")


def test_sweep_csv_round_trip(tmp_path):
    found = rows([-1, -2, -1.5, -3, -9], [-80, -20, -46, -21, -60])
    found[0]["pad_gain_db"] = -2.5
    model_records.write_csv(found, tmp_path / "sweep.csv")
    back = model_records.read_csv(tmp_path / "sweep.csv")
    assert back[0] == found[0]
    assert back[1:] == found[1:]
    (tmp_path / "sweep.csv").write_text("corner,trim_code,tap,frequency_hz,sign,gain_db,pad_gain_db\n"
                                        "tt,7,0,1e6,1,x,\n")
    with pytest.raises(model_records.RecordError):
        model_records.read_csv(tmp_path / "sweep.csv")
    (tmp_path / "sweep.csv").write_text("corner,tap,frequency_hz,sign,gain_db,pad_gain_db\ntt,0,1e6,1,-1,\n")
    with pytest.raises(model_records.RecordError):
        model_records.read_csv(tmp_path / "sweep.csv")
