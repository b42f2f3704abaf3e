"""Run ngspice decks at the specification's corners and read their `name = value` lines."""

import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .kits import ihp_sg13g2 as kit

ROOT = Path(__file__).resolve().parents[1]
SEED = 1
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FAILURE = re.compile(r"(?i)^\s*(?:error\b|.*\berror:|.*\bfatal\b)|simulation\(s\) aborted|doAnalyses: ")


class NgspiceError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    params: dict = field(default_factory=dict)
    sample: int = 0   # a mismatch sample from 1, or 0 for none

    def lines(self):
        lines = [f"* corner {self.name}: {self.process}, {self.vdd:g} V, {self.temp:g} C, res {self.res}, cap {self.cap}",
                 *kit.model_lines(self.process, self.res, self.cap, mismatch=self.sample > 0),
                 f".temp {self.temp:g}", f".param vdd={self.vdd:g}"]
        lines += [f".param {name}={value:g}" for name, value in sorted(self.params.items())]
        return lines

    @property
    def seed(self):
        return self.sample if self.sample > 0 else SEED


@dataclass(frozen=True)
class Result:
    figures: dict
    stdout: str
    folder: Path


def spiceinit():
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in kit.osdi_models()]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    return "\n".join(lines) + "\n"


def bench_body(text, drop_cells=True):
    """A netlisted bench without its title, model lines and (unless told) cell definitions."""
    body, inside = [], False
    for line in text.splitlines()[1:]:
        words = line.split()
        word = words[0].lower() if words else ""
        if word == ".subckt" and drop_cells:
            inside = True
        if not inside and word not in (".lib", ".include", ".end"):
            body.append(line)
        if word == ".ends":
            inside = False
    return "\n".join(body)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            value = float(match.group(2))
            if not math.isfinite(value):
                raise NgspiceError(f"{match.group(1)} is not finite")
            values[match.group(1)] = value
    return values


# On an extracted netlist ngspice's first Newton pass can settle on a false operating point
# (the gain of the sp bench then peaks at the sweep's edge at ss_hot), so every run starts from
# gmin stepping, as signoff's runs do by the [spice] options of signoff/ccc_lna.toml.
OPTIONS = "noopiter"


def run(body, folder, corner=None, includes=(), title="violet-match run", expect=()):
    """Run one deck in its own folder with one thread and a fixed seed; `expect` names figures it must print."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"* {title}"]
    if corner is not None:
        lines += corner.lines()
    lines.append(f".option seed={corner.seed if corner is not None else SEED} {OPTIONS}")
    lines += [f".include {Path(path).resolve()}" for path in includes]
    lines += [body, ".end"]
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text("\n".join(lines) + "\n")

    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, env=env)
    except OSError as error:
        raise NgspiceError(f"{folder}: cannot start ngspice: {error.strerror}") from None
    (folder / "run.log").write_text(done.stdout + done.stderr)
    bad = [line for line in (done.stdout + done.stderr).splitlines() if FAILURE.search(line)]
    if bad:
        raise NgspiceError(f"{folder}: {bad[0].strip()}")
    if done.returncode != 0:
        raise NgspiceError(f"{folder}: ngspice exited with {done.returncode}, see run.log")
    values = figures(done.stdout)
    missing = [name for name in expect if name not in values]
    if missing:
        raise NgspiceError(f"{folder}: no {', '.join(missing)} in the output")
    return Result(values, done.stdout, folder)


def workers():
    """One ngspice thread per core."""
    return max(1, len(os.sched_getaffinity(0)))


def run_all(jobs):
    """Run keyword-argument dicts for `run` in parallel, results in the same order."""
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        return list(pool.map(lambda job: run(**job), jobs))
