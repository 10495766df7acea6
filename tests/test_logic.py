# ---------------------------------------------------------------------------
# test_logic.py  Results read by benches/logic.py from Icarus runs
# ---------------------------------------------------------------------------
import importlib.util
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

SPEC = importlib.util.spec_from_file_location("logic", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)
LogicError = logic.LogicError


def case(name):
    return (CASES / name).read_text()


def edited(name, old, new):
    text = case(name)
    assert old in text
    return text.replace(old, new)


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------
def test_bench_figures_of_a_clean_run():
    figures = logic.figures(case("logic_bench_pass.log"), "bench")
    assert figures == {"failures": 0, "checks": 28192}
    assert list(figures) == ["failures", "checks"]


def test_bench_figures_of_a_failing_run():
    text = case("logic_bench_fail.log")
    assert logic.figures(text, "bench") == {"failures": 4, "checks": 28192}
    reports = logic.report_lines(text, "bench")
    assert len(reports) == 4
    assert reports[0] == "MISMATCH at 3150.005 ns: sel is 01ffff00, model 03fffe00"
    assert reports[-1] == "UNREACHED case rst_deferred"


def test_reset_figures():
    assert logic.figures(case("logic_reset_pass.log"), "reset") == {"unknown_outputs": 0}
    text = case("logic_reset_unknown.log")
    assert logic.figures(text, "reset") == {"unknown_outputs": 2}
    assert logic.report_lines(text, "reset") == ["UNKNOWN late at 630.002 ns", "UNKNOWN sel[7] at 3530.701 ns"]


def test_results_are_read_by_name_not_by_order():
    text = "RESULT failures 7\nRESULT checks 3000\nRESULT end\n"
    assert logic.read_results(text, ("checks", "failures")) == {"checks": 3000, "failures": 7}


# ---------------------------------------------------------------------------
# Garbled runs
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("old, new", [
    ("RESULT end\n", ""),
    ("RESULT checks 28192\n", ""),
    ("RESULT failures 0\n", "RESULT failures 0\nRESULT failures 0\n"),
    ("RESULT checks 28192\n", "RESULT checks 28192\nRESULT checks 28193\n"),
    ("RESULT checks 28192", "RESULT checks 28192.0"),
    ("RESULT checks 28192", "RESULT checks -28192"),
    ("RESULT checks 28192", "RESULT checks 2.8e4"),
    ("RESULT checks 28192", "RESULT checks"),
    ("RESULT checks 28192", "RESULT checks 28192 extra"),
    ("RESULT checks 28192", "RESULT check 28192"),
    ("RESULT end\n", "RESULT end\nRESULT failures 0\n"),
    ("RESULT end\n", "RESULT end\nRESULT end\n"),
    ("RESULT end\n", "RESULT ends\n"),
])
def test_garbled_bench_run_fails(old, new):
    with pytest.raises(LogicError):
        logic.figures(edited("logic_bench_pass.log", old, new), "bench")


@pytest.mark.parametrize("text", ["", "\n\n", "RESULT end\n", "COVER selections 296\n"])
def test_empty_or_truncated_run_fails(text):
    with pytest.raises(LogicError):
        logic.figures(text, "bench")


def test_reset_results_do_not_stand_for_bench_results():
    with pytest.raises(LogicError):
        logic.figures(case("logic_reset_pass.log"), "bench")
    with pytest.raises(LogicError):
        logic.figures(case("logic_bench_pass.log"), "reset")


def test_failures_must_agree_with_report_lines():
    with pytest.raises(LogicError):
        logic.figures("MISMATCH at 1.005 ns: go is 1, model 0\n" + case("logic_bench_pass.log"), "bench")
    text = "".join(line for line in case("logic_bench_fail.log").splitlines(keepends=True)
                   if not line.startswith(("MISMATCH", "UNREACHED")))
    with pytest.raises(LogicError):
        logic.figures(text, "bench")


@pytest.mark.parametrize("old, new", [
    ("RESULT instants 9753", "RESULT instants 0"),
    ("RESULT unknown_outputs 2", "RESULT unknown_outputs 1"),
    ("RESULT unknown_outputs 2", "RESULT unknown_outputs 3"),
    ("UNKNOWN late at 630.002 ns\n", ""),
])
def test_reset_counts_must_agree(old, new):
    with pytest.raises(LogicError):
        logic.figures(edited("logic_reset_unknown.log", old, new), "reset")


def test_more_unknown_outputs_than_bits_fails():
    lines = "".join(f"UNKNOWN sel[{index}] at 1.000 ns\n" for index in range(54))
    with pytest.raises(LogicError):
        logic.figures(lines + "RESULT instants 10\nRESULT unknown_outputs 54\nRESULT end\n", "reset")


# ---------------------------------------------------------------------------
# Running the tools
# ---------------------------------------------------------------------------
def test_compile_problems():
    assert logic.compile_problems("") == []
    assert logic.compile_problems("benches/logic_bench.sv:12: warning: @* found no sensitivities\n") == []
    assert logic.compile_problems("x.sv:3: sorry: constant selects in always_* are not supported\n") == [
        "x.sv:3: sorry: constant selects in always_* are not supported"]
    assert len(logic.compile_problems("x.sv:4: syntax error\nI give up.\n")) == 1


def test_run_returns_output_and_keeps_a_log(tmp_path):
    log = tmp_path / "run.log"
    out = logic.run([sys.executable, "-c", "print('RESULT end')"], log)
    assert out == "RESULT end\n"
    assert "RESULT end" in log.read_text()


def test_run_fails_on_exit_status(tmp_path):
    with pytest.raises(LogicError, match="exited 3"):
        logic.run([sys.executable, "-c", "import sys; sys.exit(3)"], tmp_path / "run.log")


def test_run_fails_on_a_missing_tool(tmp_path):
    with pytest.raises(LogicError):
        logic.run([str(tmp_path / "iverilog")], tmp_path / "run.log")


# ---------------------------------------------------------------------------
# Figures printed
# ---------------------------------------------------------------------------
def test_main_prints_the_figures(monkeypatch, capsys):
    monkeypatch.setattr(logic, "simulate", lambda kind, folder: case("logic_bench_pass.log"))
    logic.main(["logic.py", "bench"])
    assert capsys.readouterr().out.splitlines() == ["failures = 0", "checks = 28192"]


def test_main_prints_no_figure_from_a_failed_run(monkeypatch, capsys):
    def failed(kind, folder):
        raise LogicError("vvp exited 1")

    monkeypatch.setattr(logic, "simulate", failed)
    with pytest.raises(LogicError):
        logic.main(["logic.py", "reset"])
    assert capsys.readouterr().out == ""


def test_main_prints_no_figure_from_a_garbled_run(monkeypatch, capsys):
    text = edited("logic_bench_pass.log", "RESULT end\n", "")
    monkeypatch.setattr(logic, "simulate", lambda kind, folder: text)
    with pytest.raises(LogicError):
        logic.main(["logic.py", "bench"])
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("argv", [["logic.py"], ["logic.py", "flow"], ["logic.py", "bench", "reset"]])
def test_main_refuses_unknown_arguments(argv):
    with pytest.raises(LogicError):
        logic.main(argv)


# ---------------------------------------------------------------------------
# Decimator benches
# ---------------------------------------------------------------------------
def decim_checks_row():
    rows = tomllib.loads((ROOT / "signoff" / "zoom_adc.toml").read_text())["spec"]
    return next(row for row in rows if row["name"] == "decim_checks")


def test_decim_bench_figures_of_a_clean_run():
    figures = logic.figures(case("decim_bench_pass.log"), "decim_bench")
    assert figures == {"failures": 0, "checks": 110851}
    assert list(figures) == ["failures", "checks"]


def test_decim_bench_figures_of_a_failing_run():
    text = case("decim_bench_fail.log")
    assert logic.figures(text, "decim_bench") == {"failures": 373, "checks": 110851}
    reports = logic.report_lines(text, "decim_bench")
    assert len(reports) == 43
    assert reports[0] == "MISMATCH at 3273770.000 ns: tone_1k word 0: d6cc85, twin 6a833e"
    assert reports[-1] == "UNREACHED case words_after_rate"


def test_a_lost_decim_record_shows_in_both_rows():
    least = decim_checks_row()["min"]
    assert logic.figures(case("decim_bench_pass.log"), "decim_bench")["checks"] >= least
    lost = case("decim_bench_lost.log")
    assert logic.figures(lost, "decim_bench") == {"failures": 1, "checks": 102674}
    assert logic.report_lines(lost, "decim_bench") == ["UNREACHED case saturated_words"]
    assert 102674 < least


def test_decim_reset_figures():
    assert logic.figures(case("decim_reset_pass.log"), "decim_reset") == {"unknown_outputs": 0}
    text = case("decim_reset_unknown.log")
    assert logic.figures(text, "decim_reset") == {"unknown_outputs": 24}
    reports = logic.report_lines(text, "decim_reset")
    assert reports[0] == "UNKNOWN word[0] at 1130.001 ns"
    assert reports[-1] == "UNKNOWN word[23] at 1130.001 ns"


@pytest.mark.parametrize("old, new", [
    ("RESULT end\n", ""),
    ("RESULT checks 110851\n", ""),
    ("RESULT failures 0\n", ""),
    ("RESULT failures 0\n", "RESULT failures 0\nRESULT failures 0\n"),
    ("RESULT checks 110851", "RESULT checks 1.1085e+05"),
    ("RESULT checks 110851", "RESULT checks -110851"),
    ("RESULT failures 0", "RESULT failure 0"),
    ("RESULT end\n", "RESULT end\nRESULT checks 110851\n"),
    ("COVER words_rate0 31\n", "MISMATCH at 1.000 ns: tone_1k word 0: 000000, twin 000001\n"),
    ("COVER words_rate0 31\n", "UNREACHED case words_rate0\n"),
])
def test_garbled_decim_bench_run_fails(old, new):
    with pytest.raises(LogicError):
        logic.figures(edited("decim_bench_pass.log", old, new), "decim_bench")


@pytest.mark.parametrize("old, new", [
    ("RESULT end\n", ""),
    ("RESULT instants 473486", "RESULT instants 0"),
    ("RESULT unknown_outputs 24", "RESULT unknown_outputs 23"),
    ("RESULT unknown_outputs 24", "RESULT unknown_outputs 25"),
    ("UNKNOWN word[5] at 1130.001 ns\n", ""),
])
def test_garbled_decim_reset_run_fails(old, new):
    with pytest.raises(LogicError):
        logic.figures(edited("decim_reset_unknown.log", old, new), "decim_reset")


def test_a_decim_reset_run_without_words_gives_no_figure():
    text = edited("decim_reset_pass.log", "COVER words 9\n", "COVER words 0\nno valid word in the run\n")
    text = "".join(line for line in text.splitlines(keepends=True) if not line.startswith("RESULT"))
    with pytest.raises(LogicError):
        logic.figures(text, "decim_reset")


def test_decim_unknown_outputs_are_held_to_its_own_bits():
    lines = "".join(f"UNKNOWN word[{index}] at 1130.001 ns\n" for index in range(24)) + "UNKNOWN valid at 1130.001 ns\n"
    ending = "RESULT instants 10\nRESULT unknown_outputs {}\nRESULT end\n"
    assert logic.figures(lines + ending.format(25), "decim_reset") == {"unknown_outputs": 25}
    with pytest.raises(LogicError):
        logic.figures(lines + "UNKNOWN extra at 1.000 ns\n" + ending.format(26), "decim_reset")


def test_decim_logs_do_not_stand_for_other_kinds():
    with pytest.raises(LogicError):
        logic.figures(case("decim_reset_pass.log"), "decim_bench")
    with pytest.raises(LogicError):
        logic.figures(case("decim_bench_pass.log"), "decim_reset")


# ---------------------------------------------------------------------------
# Decimator sources and vectors
# ---------------------------------------------------------------------------
def test_decim_sources_are_the_top_then_its_blocks(tmp_path, monkeypatch):
    for name in ("zoom_ctrl.sv", "zoom_decim.sv", "decim_fir.sv", "decim_cic.sv"):
        (tmp_path / "rtl").mkdir(exist_ok=True)
        (tmp_path / "rtl" / name).write_text("")
    monkeypatch.setattr(logic, "ROOT", tmp_path)
    names = [path.name for path in logic.sources("decim_bench")]
    assert names == ["zoom_decim.sv", "decim_cic.sv", "decim_fir.sv"]
    assert [path.name for path in logic.sources("bench")] == ["zoom_ctrl.sv"]


@pytest.mark.parametrize("missing", ["zoom_decim.sv", "decim_cic.sv"])
def test_decim_sources_missing_fail(tmp_path, monkeypatch, missing):
    (tmp_path / "rtl").mkdir()
    for name in {"zoom_decim.sv", "decim_cic.sv"} - {missing}:
        (tmp_path / "rtl" / name).write_text("")
    monkeypatch.setattr(logic, "ROOT", tmp_path)
    with pytest.raises(LogicError, match="no file matches"):
        logic.sources("decim_reset")


def test_decim_bench_is_given_its_vectors(tmp_path, monkeypatch):
    commands = []
    monkeypatch.setattr(logic, "run", lambda command, log: commands.append(command) or "")
    logic.simulate("decim_bench", tmp_path)
    build, simulation = commands
    assert str(ROOT / "rtl" / "zoom_decim.sv") in build and str(ROOT / "rtl" / "zoom_ctrl.sv") not in build
    assert build[-1] == str(ROOT / "benches" / "decim_bench.sv")
    assert simulation[-1] == f"+vectors={CASES / 'decim'}"


def test_main_prints_the_decim_figures(monkeypatch, capsys):
    monkeypatch.setattr(logic, "simulate", lambda kind, folder: case("decim_bench_fail.log"))
    logic.main(["logic.py", "decim_bench"])
    assert capsys.readouterr().out.splitlines() == ["failures = 373", "checks = 110851"]


def test_decim_vectors_are_those_of_the_generator(tmp_path):
    spec = importlib.util.spec_from_file_location("generate", CASES / "decim" / "generate.py")
    generate = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generate)
    generate.generate(tmp_path)
    written = sorted(path.name for path in tmp_path.iterdir())
    files = [path for path in (CASES / "decim").iterdir() if path.is_file()]
    committed = sorted(path.name for path in files if path.name != "generate.py")
    assert written == committed
    for name in written:
        text = (CASES / "decim" / name).read_text()
        assert text.startswith("// generated by tests/cases/decim/generate.py")
        assert text == (tmp_path / name).read_text(), name
    assert sum(path.stat().st_size for path in files) < 400_000
