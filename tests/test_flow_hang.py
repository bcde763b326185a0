import os
import pathlib
import re
import shutil
import signal
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
LOG_DIR = pathlib.Path("orfs/logs/sky130hd/idac_decoder/base")
YOSYS_LOGS = ("1_1_yosys_canonicalize.log", "1_2_yosys.log")

# Yosys takes about 3 s on the decoder, and an ABC stalled on its pipe never returns
TIME_OUT_S = 120

LOGGED_RUN = re.compile(r"^[0-9.]+ (Extracting gate netlist of module|Executing ABC9_EXE pass)",
                        re.MULTILINE)
SCRIPT_RUN = re.compile(r"^-s -f (\S+/abc\.script)$")
CONVERSION = re.compile(r"^-c read_lib .*; write_scl ")


def long_folder(parent, length=90):
    name = "long_folder_"
    name += "x" * max(8, length - len(str(parent)) - len(name) - 1)
    folder = parent / name
    folder.mkdir(parents=True)
    return folder


def run_synthesis(env):
    process = subprocess.Popen(["bash", "flow/run.sh", "synth"], cwd=ROOT, env=env,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               start_new_session=True)
    try:
        out, err = process.communicate(timeout=TIME_OUT_S)
    except subprocess.TimeoutExpired:
        # The whole session goes, because a stalled yosys and yosys-abc outlive bash
        os.killpg(process.pid, signal.SIGTERM)
        try:
            process.communicate(timeout=10)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.communicate()
        pytest.fail(f"synthesis did not finish within {TIME_OUT_S} s")
    return process.returncode, out, err


def test_synthesis_finishes_with_term_unset_and_a_long_tmpdir(tmp_path):
    for tool in ("make", "yosys", "yosys-abc", "bash"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            pytest.fail(f"{name} is not set")

    home = tmp_path / "home"
    home.mkdir()
    run_dir = long_folder(tmp_path / "run")
    temporary = long_folder(tmp_path / "tmp")
    assert len(str(temporary)) >= 85

    env = dict(os.environ)
    for name in ("TERM", "COLUMNS", "LINES"):
        env.pop(name, None)
    env.update(HOME=str(home), TMPDIR=str(temporary), SIGNOFF_DIR=str(run_dir))

    code, out, err = run_synthesis(env)
    assert code == 0, f"flow/run.sh synth failed:\n{err}"
    figure = re.search(r"^abc_calls = ([0-9]+)$", out, re.MULTILINE)
    assert figure, f"no abc_calls figure in:\n{out}"

    # SYNTHESIS LOGS AGAINST THE WRAPPER RECORD
    logged = 0
    for name in YOSYS_LOGS:
        log = run_dir / LOG_DIR / name
        assert log.is_file(), f"no Yosys log {log}"
        logged += len(LOGGED_RUN.findall(log.read_text()))
    record = run_dir / "abc_calls.txt"
    assert record.is_file(), "flow/yosys_abc.sh left no record"
    lines = record.read_text().splitlines()
    scripts = [match.group(1) for match in map(SCRIPT_RUN.match, lines) if match]
    unknown = [line for line in lines if not SCRIPT_RUN.match(line) and not CONVERSION.match(line)]

    assert logged >= 1
    assert unknown == []
    assert len(scripts) == logged == int(figure.group(1))

    # The short temporary folder is removed when run.sh exits
    for script in scripts:
        assert not pathlib.Path(script).parents[1].exists()
