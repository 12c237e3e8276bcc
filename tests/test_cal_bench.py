import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import cal  # noqa: E402

SOURCES = [("vsip", 1.0, 90.0), ("vsin", 1.0, 270.0), ("vsqp", 1.06, 3.0), ("vsqn", 1.06, 183.0)]


# NODESETS
def test_nodesets_keep_inner_nodes_only(tmp_path):
    nodes = tmp_path / "op_nodes.txt"
    nodes.write_text("\n".join([
        "xdut.vcm = 6.000000e-01",
        "xdut.xiqi.xopi.tail = -1.929670e-01",
        "vdd = 1.2",
        "vdd#branch = -1.05e-03",
        "xdut.xbias.xrtop.dt = 0",
        "a3 = 1.2",
        "xdut.xiqi.p0b = 0",
        "sip = 0.6",
        "not a node line",
    ]) + "\n")
    assert cal.nodesets_from(nodes).splitlines() == [
        ".nodeset v(xdut.vcm)=0.6",
        ".nodeset v(xdut.xiqi.xopi.tail)=-0.192967",
    ]


def test_nodesets_from_an_empty_print_fail(tmp_path):
    nodes = tmp_path / "op_nodes.txt"
    nodes.write_text("vdd = 1.2\nvdd#branch = -1e-3\n")
    with pytest.raises(cal.BenchError):
        cal.nodesets_from(nodes)


def test_nodesets_from_a_missing_print_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        cal.nodesets_from(tmp_path / "op_nodes.txt")


# OPERATING POINT
def fake_deck_run(failing: tuple, write):
    """Stands in for the bench's ngspice call: fails the decks named, lets write() answer the rest."""
    decks = []

    def run(deck, folder):
        decks.append(deck.name)
        if deck.name in failing:
            raise cal.BenchError(f"ngspice failed on {deck.name}")
        return write(deck, folder)
    return run, decks


def fake_op(failing: tuple):
    """Operating-point decks, whose node voltage tells whether the deck had the shunts."""
    def write(deck, folder):
        shunted = "rshunt" in deck.read_text()
        (folder / "quiet_nodes.txt").write_text(f"xdut.vcm = {0.61 if shunted else 0.6}\n")
        return ""
    return fake_deck_run(failing, write)


def test_operating_point_without_shunts_when_it_converges(tmp_path, monkeypatch):
    run, decks = fake_op(())
    monkeypatch.setattr(cal, "ngspice", run)
    assert cal.operating_point(tmp_path, "* net\n", "quiet") == ".nodeset v(xdut.vcm)=0.6\n"
    assert decks == ["quiet.sp"]


def test_failed_operating_point_is_solved_again_with_shunts(tmp_path, monkeypatch):
    run, decks = fake_op(("quiet.sp",))
    monkeypatch.setattr(cal, "ngspice", run)
    assert cal.operating_point(tmp_path, "* net\n", "quiet") == ".nodeset v(xdut.vcm)=0.61\n"
    assert decks == ["quiet.sp", "quiet_rshunt.sp"]
    assert "rshunt=1e12" in (tmp_path / "quiet_rshunt.sp").read_text()
    assert "rshunt" not in (tmp_path / "quiet.sp").read_text()


def test_operating_point_failing_with_shunts_fails_the_bench(tmp_path, monkeypatch):
    run, decks = fake_op(("quiet.sp", "quiet_rshunt.sp"))
    monkeypatch.setattr(cal, "ngspice", run)
    with pytest.raises(cal.BenchError):
        cal.operating_point(tmp_path, "* net\n", "quiet")


# TONE WAVEFORMS
def tone_file(path: Path, stop: float) -> Path:
    time_axis = np.linspace(0, stop, 400)
    rows = "\n".join(f"{x:.10e} {np.sin(2e6 * np.pi * x):.6e}" for x in time_axis)
    path.write_text("time v(outp)-v(outn)\n" + rows + "\n")
    return path


def test_a_whole_tone_is_not_short(tmp_path):
    path = tone_file(tmp_path / "tone.txt", cal.tone_stop_s(1e6))
    assert cal.tone_short(path, 1e6) == ""


def test_a_tone_stopped_early_is_short(tmp_path):
    # A 1 MHz tone that stopped at 8.8 us, as in a run whose error reached stderr alone
    path = tone_file(tmp_path / "tone.txt", 8.8e-6)
    assert "8.8 us" in cal.tone_short(path, 1e6)
    # the same waveform is long enough for a 2 MHz tone
    assert cal.tone_short(path, 2e6) == ""


def test_a_missing_or_garbled_tone_is_short(tmp_path):
    assert cal.tone_short(tmp_path / "absent.txt", 1e6)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(outp)-v(outn)\n0 1\n1e-9 nan?\n")
    assert cal.tone_short(garbled, 1e6)


# TONE SETTINGS
def test_tone_tries_known_answer():
    assert cal.tone_tries(0.5e6) == [("trap", pytest.approx(10e-9)), ("trap", pytest.approx(5e-9)),
                                     ("gear", pytest.approx(2e-9))]
    assert cal.tone_tries(1e6)[0] == ("trap", pytest.approx(10e-9))
    assert cal.tone_tries(2e6)[:2] == [("trap", pytest.approx(5e-9)), ("trap", pytest.approx(2.5e-9))]


def test_tone_control_alters_every_source_at_the_tone():
    lines = cal.tone_control(2e6, 5e-9, SOURCES, 1.2)
    alters = [line for line in lines if line.startswith("alter")]
    assert len(alters) == 4
    assert all(" 2e+06 " in line for line in alters)
    assert "alter @vsqp[sin] = [ 0.6 0.053 2e+06 0 0 3.000000 ]" in alters
    stop = cal.TONE_SETTLE_S + 4 * 0.5e-6
    assert f"tran 5e-09 {stop:.6g} 0 5e-09" in lines
    assert lines[0] == 'echo "tone 2000000 begin"' and lines[-1] == 'echo "tone 2000000 end"'


# SESSION LOGS
def session_log(sections: dict) -> str:
    text = ["Circuit: * rowiqtrim calibration bench"]
    for frequency, body in sections.items():
        text += [f"tone {int(frequency)} begin", body, f"tone {int(frequency)} end"]
    return "\n".join(text) + "\n"


def test_clean_session_has_no_failures():
    log = session_log({0.5e6: "No. of Data Rows : 1001", 1e6: "No. of Data Rows : 1601"})
    assert cal.tone_failures(log, [0.5e6, 1e6]) == {}


def test_failure_is_charged_to_its_own_tone_in_either_position():
    stop = 'doAnalyses: TRAN:  Timestep too small; time = 1.8e-05, timestep = 2.5e-20: trouble with node "ibias"'
    first = session_log({0.5e6: stop, 1e6: "No. of Data Rows : 1601"})
    second = session_log({0.5e6: "No. of Data Rows : 1001", 1e6: stop})
    assert list(cal.tone_failures(first, [0.5e6, 1e6])) == [0.5e6]
    assert list(cal.tone_failures(second, [0.5e6, 1e6])) == [1e6]


def test_tone_without_its_end_marker_fails():
    log = session_log({0.5e6: "No. of Data Rows : 1001"}) + "tone 1000000 begin\n"
    assert list(cal.tone_failures(log, [0.5e6, 1e6])) == [1e6]
    assert list(cal.tone_failures("", [2e6])) == [2e6]


def test_error_line_in_a_section_fails():
    log = session_log({2e6: "Error: no vectors for wrdata"})
    assert list(cal.tone_failures(log, [2e6])) == [2e6]


# FALLBACK CHAIN
TRAN_START = "Initial Transient Solution\n"
TRAN_STOP = TRAN_START + "doAnalyses: TRAN:  Timestep too small; time = 1e-05, timestep = 2.5e-20"
OP_STOP = "doAnalyses: iteration limit reached\ntran simulation(s) aborted"


class FakeNgspice:
    """Stands in for ngspice: fails the tones listed for each deck name, passes the rest.

    A failed tone writes half its waveform. One listed in silent also ends half way but
    says so on stderr alone, after the log's last marker."""

    def __init__(self, failing: dict, status: int = 0, stop: str = TRAN_STOP, silent: dict = None):
        self.failing = failing
        self.silent = silent or {}
        self.status = status
        self.stop = stop
        self.decks = []

    def __call__(self, command, cwd, **options):
        deck = Path(command[-1])
        self.decks.append(deck.name)
        text = deck.read_text()
        sections = {}
        stderr = ""
        for frequency in cal.CHECK_TONES_HZ:
            if f"tone {int(frequency)} begin" in text:
                broken = frequency in self.failing.get(deck.stem, ())
                quiet = frequency in self.silent.get(deck.stem, ())
                sections[frequency] = self.stop if broken else TRAN_START + "No. of Data Rows : 9"
                stop = cal.tone_stop_s(frequency) * (0.5 if broken or quiet else 1.0)
                tone_file(Path(cwd) / f"tone_{int(frequency)}.txt", stop)
                if quiet:
                    stderr += "doAnalyses: TRAN:  Timestep too small; time = 8.8e-06\n"
        return subprocess.CompletedProcess(command, self.status, session_log(sections), stderr)


def test_failed_tone_moves_on_alone(tmp_path, monkeypatch):
    fake = FakeNgspice({"cal_tones_klu_1": (2e6,)})
    monkeypatch.setattr(cal.subprocess, "run", fake)
    cal.run_tones(tmp_path, "* net\n", ".nodeset v(x)=0\n", SOURCES, 1.2)
    assert fake.decks == ["cal_tones_klu_1.sp", "cal_tones_klu_2.sp"]
    second = (tmp_path / "cal_tones_klu_2.sp").read_text()
    assert "tone 2000000 begin" in second and "tone 1000000 begin" not in second
    stop = cal.TONE_SETTLE_S + 4 * 0.5e-6
    assert f"tran 2.5e-09 {stop:.6g} 0 2.5e-09" in second


def test_tone_stopped_on_stderr_alone_moves_on(tmp_path, monkeypatch):
    fake = FakeNgspice({}, silent={"cal_tones_klu_1": (1e6,)})
    monkeypatch.setattr(cal.subprocess, "run", fake)
    cal.run_tones(tmp_path, "* net\n", "", SOURCES, 1.2)
    assert fake.decks == ["cal_tones_klu_1.sp", "cal_tones_klu_2.sp"]
    second = (tmp_path / "cal_tones_klu_2.sp").read_text()
    assert "tone 1000000 begin" in second and "tone 2000000 begin" not in second


def test_klu_failures_go_on_to_the_default_solver(tmp_path, monkeypatch):
    klu = {f"cal_tones_klu_{attempt}": (1e6,) for attempt in (1, 2, 3)}
    fake = FakeNgspice(klu)
    monkeypatch.setattr(cal.subprocess, "run", fake)
    cal.run_tones(tmp_path, "* net\n", "", SOURCES, 1.2)
    assert fake.decks[-1] == "cal_tones_sparse_1.sp"
    assert "method=gear" in (tmp_path / "cal_tones_klu_3.sp").read_text()
    assert " klu" not in (tmp_path / "cal_tones_sparse_1.sp").read_text()


def test_failed_operating_point_skips_the_other_klu_steps(tmp_path, monkeypatch):
    klu = {f"cal_tones_klu_{attempt}": cal.CHECK_TONES_HZ for attempt in (1, 2, 3)}
    fake = FakeNgspice(klu, stop=OP_STOP)
    monkeypatch.setattr(cal.subprocess, "run", fake)
    cal.run_tones(tmp_path, "* net\n", "", SOURCES, 1.2)
    assert fake.decks == ["cal_tones_klu_1.sp", "cal_tones_sparse_1.sp"]


def test_tone_failing_every_setting_fails_the_bench(tmp_path, monkeypatch):
    every = {f"cal_tones_{solver}_{attempt}": (0.5e6,) for solver in ("klu", "sparse") for attempt in (1, 2, 3)}
    monkeypatch.setattr(cal.subprocess, "run", FakeNgspice(every))
    with pytest.raises(cal.BenchError, match="0.5 MHz tone failed with every setting"):
        cal.run_tones(tmp_path, "* net\n", "", SOURCES, 1.2)


def test_crashed_session_fails_every_tone(tmp_path, monkeypatch):
    monkeypatch.setattr(cal.subprocess, "run", FakeNgspice({}, status=1))
    with pytest.raises(cal.BenchError, match="exit status 1"):
        cal.run_tones(tmp_path, "* net\n", "", SOURCES, 1.2)


# .AC SESSION
def fake_ac_run(failing: tuple):
    """The .ac deck: writes what the deck asks for."""
    def write(deck, folder):
        (folder / "cal_op_nodes.txt").write_text("xdut.vcm = 0.6\n")
        for name in re.findall(r"wrdata (ac_\S+\.txt)", deck.read_text()):
            rows = ["frequency v v"] + [f"{f:.6e} 4.0 0.0" for f in (0.95e6, 1e6, 1.05e6)]
            (folder / name).write_text("\n".join(rows) + "\n")
        return "offset = 0.00125\n"
    return fake_deck_run(failing, write)


def fake_tones(gain: float):
    def run(folder, netlist, nodesets, tone_sources, vdd):
        assert nodesets == ".nodeset v(xdut.vcm)=0.6\n"
        for frequency in cal.CHECK_TONES_HZ:
            stop = cal.TONE_SETTLE_S + cal.TONE_PERIODS / frequency
            times = np.linspace(0, stop, 4000)
            signal = gain * cal.INPUT_PEAK * np.sin(2 * np.pi * frequency * times)
            rows = ["time v"] + [f"{t:.9e} {v:.9e}" for t, v in zip(times, signal)]
            (folder / f"tone_{int(frequency)}.txt").write_text("\n".join(rows) + "\n")
    return run


def measure(tmp_path, monkeypatch, failing):
    run, decks = fake_ac_run(failing)
    monkeypatch.setattr(cal, "ngspice", run)
    monkeypatch.setattr(cal, "run_tones", fake_tones(2.0))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    codes = [(25, 6), (16, 16)]
    result = cal.measure_ac(tmp_path, "* net\n", "", codes, (25, 6), (0.5, 3.0), ".nodeset v(x)=0.5\n")
    return result, decks


def test_ac_runs_once_with_klu(tmp_path, monkeypatch):
    result, decks = measure(tmp_path, monkeypatch, ())
    assert decks == ["cal_ac_klu.sp"]
    deck = (tmp_path / "cal_ac_klu.sp").read_text()
    assert "klu" in deck and ".nodeset v(x)=0.5" in deck
    assert result["offset"] == pytest.approx(1.25e-3)
    for gain in result["tones"].values():
        assert gain == pytest.approx(20 * np.log10(2.0), abs=0.01)


def test_ac_falls_back_to_the_default_solver(tmp_path, monkeypatch):
    result, decks = measure(tmp_path, monkeypatch, ("cal_ac_klu.sp",))
    assert decks == ["cal_ac_klu.sp", "cal_ac.sp"]
    assert "klu" not in (tmp_path / "cal_ac.sp").read_text()
    assert set(result["responses"]) == {(25, 6), (16, 16)}


def test_ac_failing_with_both_solvers_fails_the_bench(tmp_path, monkeypatch):
    with pytest.raises(cal.BenchError, match="KLU and with the default solver"):
        measure(tmp_path, monkeypatch, ("cal_ac_klu.sp", "cal_ac.sp"))


# CALIBRATION TRANSIENT
FINISHED = "finished = 1\namp_code = 25\nphase_code = 6\ndone_time = 0.000270001\noffset = 2e-05\n"


def fake_transient(stops: dict):
    """Stands in for cal.ngspice: the decks named in stops fail with that text in their log."""
    decks = []

    def run(deck, folder):
        decks.append(deck.name)
        text = stops.get(deck.stem)
        if text is None:
            (folder / (deck.stem + ".log")).write_text(FINISHED)
            return FINISHED
        (folder / (deck.stem + ".log")).write_text(text)
        raise cal.BenchError(f"ngspice failed on {deck.name}")
    return run, decks


def calibrate(tmp_path, monkeypatch, stops):
    run, decks = fake_transient(stops)
    monkeypatch.setattr(cal, "ngspice", run)
    rows = [{"step": 1, "det_step_mv": -2.0, "fell_decided": 1, "fell_read": 1}]
    monkeypatch.setattr(cal.decisions, "read", lambda path, vdd, start: rows)
    monkeypatch.setattr(cal.decisions, "write", lambda path, rows: None)
    result = cal.calibrate(tmp_path, "* net\n", "* tone\n", Path("logic.so"), 1.2, "")
    return result, decks


def test_transient_at_the_default_tolerance_runs_once(tmp_path, monkeypatch):
    result, decks = calibrate(tmp_path, monkeypatch, {})
    assert decks == ["cal_tran.sp"]
    assert result["tran_tries"] == 1
    assert (result["amp_code"], result["phase_code"], result["steps"]) == (25, 6, 30)
    assert "chgtol" not in (tmp_path / "cal_tran.sp").read_text()


def test_stopped_transient_runs_again_at_the_tight_tolerance(tmp_path, monkeypatch):
    result, decks = calibrate(tmp_path, monkeypatch, {"cal_tran": TRAN_STOP})
    assert decks == ["cal_tran.sp", "cal_tran_2.sp"]
    assert result["tran_tries"] == 2
    assert "chgtol=1e-16 klu" in (tmp_path / "cal_tran_2.sp").read_text()


def test_other_transient_failure_is_not_retried(tmp_path, monkeypatch):
    with pytest.raises(cal.BenchError):
        calibrate(tmp_path, monkeypatch, {"cal_tran": "Error: unknown model"})
    assert not (tmp_path / "cal_tran_2.sp").exists()


def test_transient_stopping_at_both_tolerances_fails_the_bench(tmp_path, monkeypatch):
    with pytest.raises(cal.BenchError):
        calibrate(tmp_path, monkeypatch, {"cal_tran": TRAN_STOP, "cal_tran_2": TRAN_STOP})
