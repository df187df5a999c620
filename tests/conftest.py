"""Shared fixtures: netlists from the project's schematics and single ngspice runs of the benches.

The runs stand in for what signoff supplies to a bench (models, vdd, temperature and the
cells), so that a bench's own arithmetic can be checked against a hand calculation.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = os.environ.get("PDK", "sky130A")
MODELS = PDK_ROOT / PDK / "libs.tech" / "combined" / "sky130.lib.spice"

# a printed figure, or a measure with the targ and trig that ngspice prints after it
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)"
                    r"(?:\s+targ=\s*\S+\s+trig=\s*\S+)?\s*$")


def need(tool):
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not on PATH; the test cannot run without it")


@pytest.fixture(scope="session")
def netlists(tmp_path_factory):
    """Netlists of every schematic in xschem/, written by xschem as the Makefile does."""
    need("xschem")
    folder = tmp_path_factory.mktemp("netlist")
    home = tmp_path_factory.mktemp("home")
    (home / ".xschem").mkdir()
    env = dict(os.environ, HOME=str(home), PDK_ROOT=str(PDK_ROOT), PDK=PDK)
    paths = {}
    for schematic in sorted((ROOT / "xschem").glob("*.sch")):
        cell = schematic.stem
        subprocess.run(
            ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(ROOT / "xschem" / "xschemrc"),
             "--tcl", "set undo_type memory", "-o", str(folder), "-N", f"{cell}.spice",
             str(schematic)],
            cwd=ROOT, env=env, check=True, capture_output=True, timeout=120)
        path = folder / f"{cell}.spice"
        if not path.exists() or f".subckt {cell} " not in path.read_text():
            pytest.fail(f"xschem wrote no subcircuit for {cell}")
        paths[cell] = path
    return paths


def bench_deck(bench_text, netlist, vdd=1.8, temp=27, corner="tt", extra=""):
    """The bench as signoff would run it at one corner: models, vdd, temperature and the cell."""
    lines = bench_text.splitlines()
    title, body = lines[0], "\n".join(lines[1:])
    header = (f".param vdd = {vdd}\n.lib {MODELS} {corner}\n.include {netlist}\n"
              f".temp {temp}\n.options seed=1\n{extra}")
    return f"{title}\n{header}\n{body}\n"


def run_ngspice(deck, folder, timeout=300):
    """Run one deck, one thread, and return its printed figures and full output."""
    need("ngspice")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "deck.sp"
    path.write_text(deck)
    # ngspice sets two OpenMP threads unless told otherwise, whatever OMP_NUM_THREADS says; a
    # test may have written the kit's settings there first
    init = folder / ".spiceinit"
    init.write_text((init.read_text() if init.exists() else "") + "\nset num_threads=1\n")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=timeout)
    output = result.stdout + result.stderr
    return read_figures(output), output


def read_figures(text):
    """Name -> value of every line that prints one figure."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def run_post(script, folder):
    """Run a bench's post script on a run folder: exit code, figures printed, stdout, stderr."""
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(script), "post"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    return result.returncode, read_figures(result.stdout), result.stdout, result.stderr


def post_without_folder(script):
    """Run a bench's post script with SIGNOFF_DIR unset: exit code and stderr."""
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(script), "post"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    return result.returncode, result.stderr


def deck_on_stand_in(bench, stand_in, folder):
    """Run benches/BENCH.sp on a stand-in dac10 subcircuit, then its post script: exit code,
    figures, stdout, stderr and the tail of ngspice's output."""
    cell = folder / "stand_in.spice"
    cell.write_text(stand_in)
    deck = bench_deck((ROOT / "benches" / f"{bench}.sp").read_text(), cell)
    _, output = run_ngspice(deck, folder)
    return (*run_post(ROOT / "benches" / f"{bench}.py", folder), output[-2000:])


# signoff's runs for the tests go outside build/, so that a sign-off running beside the tests,
# whose planted faults copy build/, never meets a folder that a test is writing
RUNS = []


@pytest.fixture(scope="session", autouse=True)
def signoff_runs(tmp_path_factory):
    RUNS.append(tmp_path_factory.mktemp("signoff"))
    return RUNS[0]


def run_folder(name):
    """A fresh folder for one signoff command of the tests."""
    folder = RUNS[0] / f"{name}-{len(list(RUNS[0].iterdir()))}"
    return folder


def signoff_sim(bench, schematic, timeout=1800, config="signoff/dac10.toml", define=None,
                vref=None):
    """One dac10 bench at tt and 27 C through signoff sim, without mismatch samples: the run
    folder, and the figures of its run log and of its post script's log where it has one. A
    define such as form=full sets an entry of the configuration's [vars]. A vref sets the
    bench's vref for every row, so that a bench with rows at the lowest VREF runs once."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH; the test cannot run without it")
    command = ["signoff", "sim", config, bench, "--corner", "tt", "--at", "temp=27",
               "--samples", "0"]
    point = "tt_temp_27.0"
    if vref is not None:
        command += ["--at", f"vref={vref:g}"]
        point += f"_vref_{vref:g}"
    if schematic:
        command.append("--schematic")
    if define:
        command += ["-D", define]
    out = run_folder(f"sim-{bench}")
    command += ["--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=timeout)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    folder = out / "spec" / bench / point
    figures = {}
    for log in ("run.log", "post.log"):
        if (folder / log).exists():
            figures.update(read_figures((folder / log).read_text()))
    assert figures, f"no figures in {folder}"
    return folder, figures


def signoff_extract(cell, config="signoff/dac10.toml"):
    """The extracted netlist of a cell as sign-off simulates it, written by signoff extract."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH; the test cannot run without it")
    layout = ROOT / "build" / "gds" / f"{cell}.gds"
    if not layout.exists():
        pytest.fail(f"{layout} is not built; run make views first")
    out = run_folder(f"extract-{cell}")
    netlist = out / "extracted" / f"{cell}.spice"
    result = subprocess.run(["signoff", "extract", config, cell, "--out", str(out / "logs"),
                             "--to", str(out / "extracted")], cwd=ROOT, capture_output=True,
                            text=True, timeout=900, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert netlist.exists(), f"signoff extract wrote no {netlist}"
    return netlist


# lines that tests leave for the end of the run, such as counts and listed misses
NOTES = []


@pytest.fixture
def note():
    return NOTES.append


def pytest_terminal_summary(terminalreporter):
    if NOTES:
        terminalreporter.section("notes of the tests")
        for line in NOTES:
            terminalreporter.write_line(line)
