import pytest

from wetcap import spice

NAMES = ("gain_lf", "onoise_total")

DIVIDER = """* divider
v1 in 0 dc 1.2
r1 in a 1k
r2 a 0 1k
.control
op
print v(a)
.endc
.end
"""


# figures

def test_figures_among_other_output():
    text = "\n".join([
        "Circuit: * cmp bench: preamplifier noise",
        "No. of Data Rows : 1",
        "v(a) = 6.000000e-01",
        "gain_lf_total = 3.0",
        "  GAIN_LF = 1.234500e+01  ",
        "onoise_total = 2.5e-04",
    ])
    assert spice.figures(text, NAMES, "noise") == {"gain_lf": pytest.approx(12.345), "onoise_total": 2.5e-4}


def test_figures_missing_name():
    with pytest.raises(spice.SpiceError, match="noise: no value for onoise_total"):
        spice.figures("gain_lf = 12.0\nonoise_total_x = 1e-4\n", NAMES, "noise")


@pytest.mark.parametrize("value", ["nan", "-nan", "inf", "-inf"])
def test_figures_non_finite_value(value):
    with pytest.raises(spice.SpiceError, match="noise"):
        spice.figures(f"gain_lf = 12.0\nonoise_total = {value}\n", NAMES, "noise")


@pytest.mark.parametrize("value", ["2.5e-04 V", "", "2.5.1e-04", "e-"])
def test_figures_garbled_value_is_not_a_value(value):
    with pytest.raises(spice.SpiceError, match="no value for onoise_total"):
        spice.figures(f"gain_lf = 12.0\nonoise_total = {value}\n", NAMES, "noise")


@pytest.mark.parametrize("lines", [
    ["onoise_total = 2.5e-04", "onoise_total = 2.5e-04 V"],
    ["onoise_total = 2.5e-04 V", "onoise_total = 2.5e-04"],
])
def test_figures_garbled_line_beside_a_good_one(lines):
    assert spice.figures("\n".join(["gain_lf = 12.0", *lines]), NAMES, "noise")["onoise_total"] == 2.5e-4


# runs

def test_run_with_unknown_kit(tmp_path):
    with pytest.raises(spice.SpiceError, match="nokit"):
        spice.run(DIVIDER, tmp_path, "divider", kit="nokit")


def test_run_reports_ngspice_errors(tmp_path):
    with pytest.raises(spice.SpiceError, match="broken: ngspice failed"):
        spice.run(DIVIDER.replace("r2 a 0 1k", "r2 a 0 {2*}"), tmp_path, "broken")
    assert (tmp_path / "broken.log").is_file()


def test_run_returns_the_printed_value(tmp_path):
    output = spice.run(DIVIDER, tmp_path / "run", "divider")
    assert "v(a) = 6.000000e-01" in output
    assert (tmp_path / "run" / ".spiceinit").read_text().endswith("set num_threads=1\n")


def test_warning_that_says_failed_is_no_error(tmp_path):
    deck = DIVIDER.replace("op\n", "echo Warning: Dynamic gmin stepping failed\nop\n")
    assert "6.000000e-01" in spice.run(deck, tmp_path, "divider")


def test_error_that_says_failed_stops_the_run(tmp_path):
    deck = DIVIDER.replace("op\n", "echo Transient solution failed\nop\n")
    with pytest.raises(spice.SpiceError, match="Transient solution failed"):
        spice.run(deck, tmp_path, "divider")
