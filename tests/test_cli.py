import json
import re
import subprocess
import sys
from importlib import metadata

import pytest

from dartpump import DartpumpError, cli, files, progress, ratios, sizing

from .conftest import CASES, ROOT, START

SPECS = CASES / "spec"
TOPOLOGIES = CASES / "topologies"
FIXTURE = ROOT / "tests" / "fixtures" / "published_ratios.txt"
DESIGN = ["--cfly", "150p", "--cout", "750p", "--ron", "5"]

# command line of each command that takes --out, before the --out
WRITERS = {
    "size": ["size", str(SPECS / "edge_inside.toml")],
    "netlist": ["netlist", "--sizes", str(START)],
    "layout": ["layout", "--sizes", str(START)],
    "model": ["model", *DESIGN, "--points", "3"],
}


def run(capsys, *arguments):
    code = cli.main(list(arguments))
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def one_line(error):
    assert "Traceback" not in error
    assert len(error.strip().splitlines()) == 1
    assert error.startswith("dartpump: ")


def files_under(folder):
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*"))


# OUTPUT FOLDER

@pytest.mark.parametrize("command", list(WRITERS))
def test_out_at_an_existing_file_fails_before_the_work(command, tmp_path, capsys, monkeypatch):
    def work(*arguments, **options):
        raise AssertionError("the work started before the output folder was checked")

    monkeypatch.setattr(sizing, "search", work)
    monkeypatch.setattr(cli.power_stage, "plan", work)
    monkeypatch.setattr("dartpump.plot.rout_plot", work)
    target = tmp_path / "taken"
    target.write_text("kept\n")
    code, out, error = run(capsys, *WRITERS[command], "--out", str(target))
    assert code == cli.FAILED
    one_line(error)
    assert f"{target} is a file; --out takes a folder" in error
    assert target.read_text() == "kept\n"
    assert files_under(tmp_path) == ["taken"]


@pytest.mark.parametrize("command", list(WRITERS))
@pytest.mark.parametrize("place, message", [
    ("taken/inner", "cannot make the folder {tmp}/taken/inner, because {tmp}/taken is a file"),
    ("/proc/dartpump", "cannot make the folder /proc/dartpump: no file can be made in /proc"),
    ("/proc", "cannot write into /proc: no file can be made there"),
])
def test_out_at_an_unwritable_place_fails(command, place, message, tmp_path, capsys):
    (tmp_path / "taken").write_text("kept\n")
    folder = place if place.startswith("/") else str(tmp_path / place)
    code, out, error = run(capsys, *WRITERS[command], "--out", folder)
    assert code == cli.FAILED
    one_line(error)
    assert message.format(tmp=tmp_path) in error
    assert files_under(tmp_path) == ["taken"]


@pytest.mark.parametrize("command, name", [("size", "dartpump.json"), ("netlist", "power_stage.spice"),
                                           ("layout", "power_stage.gds")])
def test_out_whose_file_is_a_folder_fails(command, name, tmp_path, capsys):
    (tmp_path / name).mkdir()
    code, out, error = run(capsys, *WRITERS[command], "--out", str(tmp_path))
    assert code == cli.FAILED
    one_line(error)
    assert f"{tmp_path / name} is a folder" in error
    assert files_under(tmp_path) == [name]


@pytest.mark.parametrize("command, name", [("size", "dartpump.json"), ("netlist", "power_stage.spice"),
                                           ("layout", "power_stage.gds")])
def test_out_in_a_new_folder_is_written(command, name, tmp_path, capsys):
    folder = tmp_path / "made" / "here"
    code, out, error = run(capsys, *WRITERS[command], "--out", str(folder))
    assert code == 0, error
    assert files_under(tmp_path) == ["made", "made/here", f"made/here/{name}"]


def test_failed_write_leaves_no_partial_file(tmp_path):
    def broken(partial):
        partial.write_text("half")
        raise OSError(28, "No space left on device")

    with pytest.raises(DartpumpError, match="cannot write .*sizes.json \\(No space left on device\\)"):
        files.publish(tmp_path / "sizes.json", broken)
    assert files_under(tmp_path) == []


def test_write_replaces_through_a_partial_file(tmp_path):
    seen = []

    def write(partial):
        seen.append(partial.name)
        partial.write_text("new")

    (tmp_path / "sizes.json").write_text("old")
    files.publish(tmp_path / "sizes.json", write)
    assert seen == ["sizes.partial.json"]
    assert (tmp_path / "sizes.json").read_text() == "new"
    assert files_under(tmp_path) == ["sizes.json"]


# RATIOS

@pytest.mark.parametrize("caps", ["5", "9"])
def test_ratios_past_the_limit_fail_at_once(caps, capsys):
    code, out, error = run(capsys, "ratios", "--caps", caps, "--fixture", str(FIXTURE))
    assert code == cli.FAILED
    assert out == ""
    one_line(error)
    assert f"--caps {caps} is past the limit of 4" in error
    assert "against 372939 for 4, which took 236 s" in error


@pytest.mark.parametrize("caps", ["0", "-1"])
def test_ratios_below_one_fail(caps, capsys):
    code, out, error = run(capsys, "ratios", "--caps", caps, "--fixture", str(FIXTURE))
    assert code == cli.FAILED
    one_line(error)
    assert "must be a positive integer" in error


def test_ratios_of_a_garbled_count_fail(capsys):
    with pytest.raises(SystemExit) as caught:
        cli.main(["ratios", "--caps", "four"])
    assert caught.value.code == cli.USAGE
    one_line(capsys.readouterr().err)


def test_limit_of_four_is_taken():
    ratios.check_caps(4)
    with pytest.raises(DartpumpError):
        ratios.check_caps(5)
    with pytest.raises(DartpumpError):
        ratios.check_caps(True)


@pytest.mark.parametrize("caps, count", [(1, 17), (2, 372), (3, 10481), (4, 372939), (5, 16360786)])
def test_pattern_count_by_formula(caps, count):
    assert ratios.pattern_count(caps) == count


@pytest.mark.parametrize("caps", [1, 2])
def test_pattern_count_matches_the_enumeration(caps):
    assert ratios.pattern_count(caps) == sum(1 for _ in ratios.patterns(caps))


# PROGRESS

class Clock:
    def __init__(self):
        self.now = 100.0

    def __call__(self):
        return self.now


def test_progress_waits_before_its_first_line(capsys):
    clock = Clock()
    report = progress.Progress("dartpump test", every=5.0, clock=clock)
    clock.now += 4.9
    assert not report.due()
    clock.now += 0.1
    assert report.due()
    report.say("3 of 9 done")
    assert capsys.readouterr().err == "dartpump test: 3 of 9 done, 5 s\n"
    clock.now += 4.9
    assert not report.due()


def test_ratios_progress_goes_to_stderr(capsys, monkeypatch):
    monkeypatch.setattr(progress, "EVERY", 0.0)
    code, out, error = run(capsys, "ratios", "--caps", "2", "--fixture", str(FIXTURE))
    assert code == 0
    assert out.startswith("floating capacitors: 2\n")
    assert "dartpump ratios" not in out
    lines = error.strip().splitlines()
    assert all(line.startswith("dartpump ratios: ") for line in lines)
    assert "dartpump ratios: 371 of 372 patterns reduced" in error
    assert "372 patterns reduced, 13 of 14 classes intersected" in error


def test_size_progress_goes_to_stderr(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(progress, "EVERY", 0.0)
    code, out, error = run(capsys, "size", str(SPECS / "edge_inside.toml"), "--out", str(tmp_path))
    assert code == 0
    assert out.startswith("dartpump size ")
    lines = error.strip().splitlines()
    assert lines and all(line.startswith("dartpump size: ") for line in lines)
    assert "coupling ratio 15, 3 of 3" in error


# PREDICT AND MODEL VALUES

@pytest.mark.parametrize("fs", ["-5meg", "-5", "-.5meg", "0"])
def test_clock_that_is_not_positive_fails(fs, capsys):
    code, out, error = run(capsys, "predict", "--fs", fs, *DESIGN)
    assert code == cli.FAILED
    one_line(error)
    assert error == f"dartpump: --fs must be positive, got {fs}\n"


def test_clock_with_equals_sign_fails_alike(capsys):
    code, out, error = run(capsys, "predict", "--fs=-5meg", *DESIGN)
    assert code == cli.FAILED
    assert error == "dartpump: --fs must be positive, got -5meg\n"


@pytest.mark.parametrize("swing", ["2", "1.001", "0", "-0.5"])
def test_swing_past_the_supply_fails(swing, capsys):
    code, out, error = run(capsys, "predict", "--fs", "50meg", *DESIGN, "--swing", swing)
    assert code == cli.FAILED
    one_line(error)
    assert f"--swing is the boosted gate swing over VDD, above 0 and at most 1, got {swing}" in error


@pytest.mark.parametrize("swing", ["1", "0.9"])
def test_swing_up_to_the_supply_is_taken(swing, capsys):
    code, out, error = run(capsys, "predict", "--fs", "50meg", *DESIGN, "--swing", swing)
    assert code == 0, error


def test_negative_value_after_a_flag_stays_an_error(capsys):
    with pytest.raises(SystemExit) as caught:
        cli.main(["predict", "--fs", "50meg", *DESIGN, "--json", "-5"])
    assert caught.value.code == cli.USAGE
    one_line(capsys.readouterr().err)


# PLOT NAMES

@pytest.mark.parametrize("case, name", [
    ("name_parent.toml", "rout_x_cfly150p_cout750p_ron5_points3.png"),
    ("name_slash.toml", "rout_1_2_custom_cfly150p_cout750p_ron5_points3.png"),
    ("two_to_one.toml", "rout_2to1_written_out_cfly150p_cout750p_ron5_points3.png"),
])
def test_plot_lands_in_its_folder_under_a_safe_name(case, name, tmp_path, capsys):
    out = tmp_path / "deep" / "plots"
    code, printed, error = run(capsys, "model", "--topology", str(TOPOLOGIES / case), *DESIGN,
                               "--points", "3", "--out", str(out))
    assert code == 0, error
    assert printed == f"wrote {out / name}\n"
    assert files_under(tmp_path) == ["deep", "deep/plots", f"deep/plots/{name}"]


def test_topology_name_without_letters_fails(tmp_path, capsys):
    code, out, error = run(capsys, "model", "--topology", str(TOPOLOGIES / "name_no_letter.toml"), *DESIGN,
                           "--points", "3", "--out", str(tmp_path / "plots"))
    assert code == cli.FAILED
    one_line(error)
    assert "the topology name '../..' has no letter or digit to name its plot" in error
    assert files_under(tmp_path) == []


def test_second_plot_with_other_values_keeps_the_first(tmp_path, capsys):
    first = run(capsys, "model", *DESIGN, "--points", "3", "--out", str(tmp_path))
    second = run(capsys, "model", *DESIGN, "--points", "3", "--gap", "100p", "--out", str(tmp_path))
    again = run(capsys, "model", *DESIGN, "--points", "3", "--gap", "100p", "--out", str(tmp_path))
    assert [first[0], second[0], again[0]] == [0, 0, 0]
    assert files_under(tmp_path) == ["rout_2to1_cfly150p_cout750p_ron5_gap100p_points3.png",
                                     "rout_2to1_cfly150p_cout750p_ron5_points3.png"]
    assert "replacing" not in second[1]
    assert again[1].endswith("_gap100p_points3.png, replacing the plot of the same name\n")


def test_long_plot_name_is_cut_with_a_digest():
    from dartpump.plot import LONGEST, file_name

    values = [("ron", ",".join(f"SW_{index}=5" for index in range(40)))]
    name = file_name("2:1", values)
    assert len(name) == LONGEST + len(".png")
    assert name != file_name("2:1", [("ron", values[0][1] + ",SW_40=5")])


# CORNERS OF THE LIMITS FILE

@pytest.mark.parametrize("case, message", [
    ("corner_unknown_process.toml", "corner ff_cold: unknown process corner 'nocorner'; "
                                    "process takes one of tt, ss, ff, sf, fs"),
    ("corner_unknown_cap.toml", "corner ss_hot: unknown cap corner 'nocorner'; cap takes one of typ, bcs, wcs"),
    ("corner_unknown_res.toml", "corner ff_cold: unknown res corner 'nocorner'; res takes one of typ, bcs, wcs"),
])
def test_unknown_corner_names_the_value_and_the_choices(case, message, tmp_path, capsys):
    code, out, error = run(capsys, "size", str(SPECS / case), "--out", str(tmp_path / "sizing"))
    assert code == cli.FAILED
    one_line(error)
    assert message in error
    assert files_under(tmp_path) == []


# VERSION AND COMMANDS

def test_version(capsys):
    with pytest.raises(SystemExit) as caught:
        cli.main(["--version"])
    assert caught.value.code == 0
    assert capsys.readouterr().out == f"dartpump {metadata.version('dartpump')}\n"


def test_version_of_a_package_that_is_not_installed_fails(capsys, monkeypatch):
    def missing(name):
        raise metadata.PackageNotFoundError(name)

    monkeypatch.setattr(metadata, "version", missing)
    with pytest.raises(SystemExit) as caught:
        cli.main(["--version"])
    assert caught.value.code == cli.FAILED
    one_line(capsys.readouterr().err)


def test_no_command_lists_the_commands(capsys):
    with pytest.raises(SystemExit) as caught:
        cli.main([])
    assert caught.value.code == cli.USAGE
    error = capsys.readouterr().err
    one_line(error)
    assert "give a command, one of netlist, layout, size, ratios, predict, model" in error


@pytest.mark.parametrize("arguments, code, stream, text", [
    (["--version"], 0, "stdout", "dartpump "),
    ([], cli.USAGE, "stderr", "dartpump: give a command"),
    (["ratios", "--caps", "9"], cli.FAILED, "stderr", "dartpump: --caps 9 is past the limit of 4"),
    (["predict", "--fs", "-5meg", *DESIGN], cli.FAILED, "stderr", "dartpump: --fs must be positive"),
])
def test_installed_command_exits_cleanly(arguments, code, stream, text, tmp_path):
    done = subprocess.run([sys.executable, "-m", "dartpump", *arguments], cwd=tmp_path, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == code
    printed = getattr(done, stream)
    assert printed.startswith(text)
    assert len(printed.strip().splitlines()) == 1
    assert "Traceback" not in done.stdout + done.stderr
    assert files_under(tmp_path) == []


@pytest.mark.parametrize("raised, code, message", [
    (OSError(5, "Input/output error", "data/devices.json"), cli.FAILED,
     "dartpump: data/devices.json: Input/output error\n"),
    (OSError(28, "No space left on device"), cli.FAILED, "dartpump: No space left on device\n"),
    (KeyboardInterrupt(), cli.INTERRUPTED, "dartpump: interrupted\n"),
])
def test_stop_from_outside_is_one_line(raised, code, message, capsys, monkeypatch):
    def stop(arguments):
        raise raised

    monkeypatch.setattr(cli, "command_predict", stop)
    assert run(capsys, "predict", "--fs", "50meg", *DESIGN) == (code, "", message)


# PREDICTION FOR BUILT SIZES

BUILT = CASES / "driver" / "sizes.json"
HAND = CASES / "driver" / "supply_hand.json"
SIZED = ["predict", "--sizes", str(BUILT), "--corner", "tt", "--fs", "50meg", "--swing", "SW_TOP=0.915",
         "--swing", "SW_BOT=0.929", "--driver", str(HAND)]


def test_predict_sizes_prices_the_driver_and_the_ring(capsys):
    code, out, error = run(capsys, *SIZED, "--json")
    assert code == 0, error
    data = json.loads(out)
    driver = sizing.predicted_driver_current(BUILT, "tt", data["vout_exact_v"], fs=50e6, table_path=HAND)
    assert data["driver_current_a"] == pytest.approx(driver, rel=1e-12)
    assert data["clock_current_a"] == pytest.approx(driver + 4e-6, rel=1e-12)
    losses = data["losses_w"]
    assert losses["gate drive"] + losses["clock"] == pytest.approx(1.2 * (driver + 4e-6), rel=1e-12)
    output = data["vout_averaged_v"] * 1e-3
    assert data["efficiency"] == pytest.approx(output / (output + sum(losses.values())), rel=1e-12)


def test_predict_sizes_prints_the_driver_and_clock_current(capsys):
    code, out, error = run(capsys, *SIZED)
    assert code == 0, error
    driver = float(re.search(r"^driver current +(\S+) uA at tt, measured on the drawn driver of ", out, re.M)[1])
    clock = float(re.search(r"^clock current +(\S+) uA with the ring estimate of 4 uA", out, re.M)[1])
    assert clock == pytest.approx(driver + 4, abs=0.01)
    assert "left out" not in out


@pytest.mark.parametrize("arguments, message", [
    (["predict", "--fs", "50meg", *DESIGN, "--driver", str(HAND)], "--driver goes with --sizes"),
    (["predict", "--fs", "50meg", *DESIGN, "--spec", str(ROOT / "spec" / "dartpump.toml")],
     "--spec goes with --sizes"),
    (["predict", "--sizes", str(CASES / "stage_sizes.json"), "--corner", "tt", "--fs", "50meg", "--driver",
      str(HAND)], "--driver needs a sizes file with a phase driver"),
    ([*SIZED[:-1], str(CASES / "stage_sizes.json")], "the driver table has no sizes"),
])
def test_predict_sizes_without_the_driver_fails(arguments, message, capsys):
    code, out, error = run(capsys, *arguments)
    assert code == cli.FAILED
    one_line(error)
    assert message in error


@pytest.mark.parametrize("edit, message", [
    (lambda driver: driver.pop("taper"), "has no driver.taper"),
    (lambda driver: driver.update(coupling_ratio="14"), "driver.coupling_ratio must be a number"),
])
def test_predict_sizes_with_half_a_driver_fails(edit, message, tmp_path, capsys):
    data = json.loads(BUILT.read_text())
    edit(data["driver"])
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(data))
    code, out, error = run(capsys, "predict", "--sizes", str(path), *SIZED[3:])
    assert code == cli.FAILED
    one_line(error)
    assert message in error


def test_predict_sizes_of_a_stage_alone_says_the_driver_is_left_out(capsys):
    # a sizes file of the power stage alone has no driver to price, and predict says so
    stage = ["predict", "--sizes", str(CASES / "stage_sizes.json"), "--corner", "tt", "--fs", "50meg"]
    code, out, error = run(capsys, *stage)
    assert code == 0, error
    assert "driver and ring left out: " in out and "stage_sizes.json gives no phase driver" in out
    code, out, error = run(capsys, *stage, "--json")
    data = json.loads(out)
    assert data["driver_current_a"] is None and data["clock_current_a"] is None
    assert data["losses_w"]["gate drive"] == 0 and data["losses_w"]["clock"] == 0


def test_predict_help_names_the_driver_options(capsys):
    with pytest.raises(SystemExit):
        cli.main(["predict", "--help"])
    out = capsys.readouterr().out
    assert "--driver DRIVER" in out and "--spec SPEC" in out

