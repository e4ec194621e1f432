"""ngspice batch runner."""

from __future__ import annotations

import ctypes
import functools
import math
import os
import pty
import re
import select
import signal
import subprocess
import time
from concurrent.futures import FIRST_EXCEPTION, BrokenExecutor, ProcessPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from .raw import RawError, RawFile, read_raw

MARKER = "@@ evaluation"
PR_SET_PDEATHSIG = 1
LIBC = ctypes.CDLL(None, use_errno=True)
WATCHDOG_FACTOR = 20

# Lower-case phrases that mark a failed or suspect run in the ngspice log.
LOG_ERRORS = (
    "timestep too small",
    "doanalyses",
    "error",
    "abort",
    "interrupted",
    "no such vector",
    "not available",
    "singular",
    "iteration limit",
    "too many iterations",
    "op failed",
    "fatal",
    "unknown",
    "could not find",
    "can't find",
    "cannot",
    "not found",
    "non-increasing",
)

NAME_PATTERN = re.compile(r"[A-Za-z0-9_][A-Za-z0-9_.-]*")
RAW_NOTICE = re.compile(r'binary raw file "[^"]*"')


class SimulationError(Exception):
    """A batch that did not give a result for every evaluation."""

    def __init__(self, folder, deck, evaluation, reason):
        super().__init__(folder, deck, evaluation, reason)
        self.folder = folder
        self.deck = deck
        self.evaluation = evaluation
        self.reason = reason

    def __str__(self) -> str:
        name = "none" if self.evaluation is None else repr(self.evaluation)
        return f"batch {self.folder}, deck {self.deck}, evaluation {name}: {self.reason}"


class WorkerError(Exception):
    """A round that the worker pool could not run."""


@dataclass
class Evaluation:
    name: str
    setup: list[str]
    analysis: str
    vectors: list[str]
    plot: str
    stop_time: float | None = None
    sweep_points: int | None = None
    # Time of the stimulus at which a run restarted from a stored state begins; the raw file
    # counts from zero and stop_time is its own, and the time read back has this added
    start_time: float = 0.0


def scale_name(analysis: str) -> str:
    """Name of the scale vector that ngspice writes first for an analysis."""
    words = analysis.lower().split()
    if words and words[0] == "tran":
        return "time"
    if len(words) >= 2 and words[0] == "dc":
        source = words[1]
        if source == "temp":
            return "temp-sweep"
        if source.startswith("v"):
            return "v(v-sweep)"
        if source.startswith("i"):
            return "i(i-sweep)"
        if source.startswith("r"):
            return "res-sweep"
    raise ValueError(f"no known scale vector for analysis {analysis!r}")


def _check_request(folder, deck, circuit, evaluations, expected_seconds, keep) -> None:
    def fail(evaluation, reason):
        raise SimulationError(folder, deck, evaluation, reason)

    if not evaluations:
        fail(None, "no evaluations given")
    if not expected_seconds > 0:
        fail(None, f"expected_seconds must be positive, found {expected_seconds}")

    # reject control blocks in the circuit
    for line in circuit.splitlines()[1:]:
        words = line.split()
        if words and words[0].lower() in (".control", ".endc", ".end"):
            fail(None, f"circuit must not contain {words[0]}, found {line.strip()!r}")

    # check every evaluation
    seen = set()
    for evaluation in evaluations:
        name = evaluation.name
        if not NAME_PATTERN.fullmatch(name):
            fail(name, "name must be letters, digits, '_', '.' or '-'")
        if name in seen:
            fail(name, "name is used twice in the batch")
        seen.add(name)
        if not evaluation.vectors:
            fail(name, "no vectors to write")
        try:
            scale = scale_name(evaluation.analysis)
        except ValueError as error:
            fail(name, str(error))
        if scale == "time" and evaluation.stop_time is None:
            fail(name, "a transient needs stop_time for the early-end check")
        if scale != "time" and evaluation.sweep_points is None:
            fail(name, "a DC sweep needs sweep_points for the point check")
        if not (math.isfinite(evaluation.start_time) and evaluation.start_time >= 0):
            fail(name, f"start_time must be zero or later, found {evaluation.start_time}")
        if evaluation.start_time and scale != "time":
            fail(name, "only a transient can start from a stored state")

    unknown = sorted(set(keep) - seen)
    if unknown:
        fail(None, f"keep names no evaluation of the batch: {', '.join(unknown)}")


def _deck_text(circuit: str, evaluations: list[Evaluation]) -> str:
    lines = [circuit.rstrip(), ".control"]
    for evaluation in evaluations:
        lines.append(f"echo {MARKER} {evaluation.name}")
        lines.extend(evaluation.setup)
        lines.append(evaluation.analysis)
        lines.append("set filetype=binary")
        lines.append(f"write {evaluation.name}.raw {' '.join(evaluation.vectors)}")
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _spiceinit_text(spiceinit: str | None) -> str:
    text = spiceinit or ""
    if text and not text.endswith("\n"):
        text += "\n"
    return text + "set num_threads=1\n"


def die_with_parent(parent: int) -> None:
    """Have the kernel kill this process when its parent ends.

    The kernel sends the signal when the thread that started the process ends, not the whole
    parent, so workers and ngspice must be started from the thread that runs the bench."""
    if LIBC.prctl(PR_SET_PDEATHSIG, signal.SIGKILL, 0, 0, 0) != 0:
        raise OSError(ctypes.get_errno(), "prctl(PR_SET_PDEATHSIG) failed")

    # leave at once when the parent ended before the request
    if os.getppid() != parent:
        os._exit(1)


def _run(folder: Path, deck: Path, timeout: float) -> tuple[int | None, str]:
    """Run ngspice on a pseudo-terminal and return (exit code or None on time-out, log)."""
    # A terminal keeps stdout line-buffered, so error lines stay in order with the markers.
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    master, slave = pty.openpty()
    try:
        process = subprocess.Popen(
            ["ngspice", "-b", deck.name], cwd=folder, env=environment,
            stdin=subprocess.DEVNULL, stdout=slave, stderr=slave, start_new_session=True,
            preexec_fn=functools.partial(die_with_parent, os.getpid()))
    except (OSError, subprocess.SubprocessError):
        os.close(master)
        raise
    finally:
        os.close(slave)

    chunks = []
    deadline = time.monotonic() + timeout
    code = None
    try:
        # collect output until the terminal closes
        while True:
            remaining = deadline - time.monotonic()
            if remaining <= 0:
                break
            ready, _, _ = select.select([master], [], [], remaining)
            if not ready:
                continue
            try:
                chunk = os.read(master, 65536)
            except OSError:
                chunk = b""
            if not chunk:
                break
            chunks.append(chunk)

        # wait for exit inside the same deadline
        remaining = deadline - time.monotonic()
        if remaining > 0:
            try:
                code = process.wait(timeout=remaining)
            except subprocess.TimeoutExpired:
                code = None
    finally:
        if code is None:
            try:
                os.killpg(process.pid, signal.SIGKILL)
            except ProcessLookupError:
                pass
            process.wait()
        os.close(master)

    text = b"".join(chunks).decode("utf-8", errors="replace").replace("\r\n", "\n")
    return code, text


def _scan(text: str) -> tuple[list[str], dict[str | None, list[str]]]:
    """Return the evaluations reached and the suspect log lines of each."""
    reached: list[str] = []
    hits: dict[str | None, list[str]] = {}
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith(MARKER + " "):
            current = stripped[len(MARKER) + 1:].strip()
            reached.append(current)
            continue
        if stripped.startswith("Circuit:") or RAW_NOTICE.fullmatch(stripped):
            continue
        lowered = stripped.lower()
        if any(phrase in lowered for phrase in LOG_ERRORS):
            hits.setdefault(current, []).append(f"line {number}: {stripped}")
    return reached, hits


def run_batch(folder, circuit: str, evaluations, expected_seconds: float,
              spiceinit: str | None = None, keep=()) -> dict[str, RawFile]:
    """Run every evaluation in one ngspice process and return its raw data by name."""
    folder = Path(folder)
    deck = folder / "deck.sp"
    log = folder / "deck.log"
    evaluations = list(evaluations)
    names = [evaluation.name for evaluation in evaluations]
    _check_request(folder, deck, circuit, evaluations, expected_seconds, keep)

    # clear outputs of an earlier batch
    folder.mkdir(parents=True, exist_ok=True)
    log.unlink(missing_ok=True)
    for name in names:
        (folder / f"{name}.raw").unlink(missing_ok=True)

    # write deck and init file
    deck.write_text(_deck_text(circuit, evaluations))
    (folder / ".spiceinit").write_text(_spiceinit_text(spiceinit))

    # run under the watchdog
    timeout = WATCHDOG_FACTOR * expected_seconds
    try:
        code, text = _run(folder, deck, timeout)
    except FileNotFoundError:
        raise SimulationError(folder, deck, None, "ngspice not found on PATH") from None
    except (OSError, subprocess.SubprocessError) as error:
        raise SimulationError(folder, deck, None, f"ngspice did not start ({error})") from None
    log.write_text(text)
    reached, hits = _scan(text)

    if code is None:
        last = reached[-1] if reached else None
        raise SimulationError(folder, deck, last,
                              f"watchdog killed ngspice after {timeout:.3g} s, log in {log}")

    # report log errors of the earliest evaluation
    for name in [None] + names:
        if name in hits:
            lines = hits[name]
            shown = "; ".join(lines[:4]) + ("; ..." if len(lines) > 4 else "")
            later = [other for other in names if other in hits and other != name]
            also = f" (also flagged: {', '.join(later)})" if later else ""
            raise SimulationError(folder, deck, name, f"ngspice reported {shown}{also}, log in {log}")

    # check every evaluation was reached
    if reached != names:
        missing = next((name for name in names if name not in reached), None)
        raise SimulationError(folder, deck, missing,
                              f"markers expected {names}, found {reached}, exit code {code}, log in {log}")
    if code != 0:
        raise SimulationError(folder, deck, names[-1], f"ngspice exited with code {code}, log in {log}")

    # read and check raw files
    results = {}
    for evaluation in evaluations:
        expected = [scale_name(evaluation.analysis)] + list(evaluation.vectors)
        try:
            results[evaluation.name] = read_raw(
                folder / f"{evaluation.name}.raw", evaluation.plot, expected,
                stop_time=evaluation.stop_time, sweep_points=evaluation.sweep_points)
        except RawError as error:
            raise SimulationError(folder, deck, evaluation.name, str(error)) from None
        if evaluation.start_time:
            results[evaluation.name].data[:, 0] += evaluation.start_time

    # remove raw files not kept
    for name in names:
        if name not in keep:
            (folder / f"{name}.raw").unlink()
    return results


def start_worker(parent):
    """Pool worker set-up: end with the run, and leave SIGINT and SIGTERM to the run."""
    die_with_parent(parent)
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    signal.signal(signal.SIGTERM, signal.SIG_DFL)


def timed_batch(*arguments):
    """One batch in a worker, with its own wall time."""
    started = time.monotonic()
    results = run_batch(*arguments)
    return results, time.monotonic() - started


class Workers:
    """Splits the evaluations of one round evenly over one run folder per worker."""

    def __init__(self, folder, jobs, circuit, spiceinit, settings, log=print):
        self.folder = Path(folder)
        self.jobs = max(1, int(jobs))
        self.circuit = circuit
        self.spiceinit = spiceinit
        self.settings = settings
        self.log = log
        self.transients = 0
        self.batches = 0
        self.seconds = 0.0
        self.worker_seconds = 0.0
        self.part = "other"
        self.parts = {}
        self.pool = None
        if self.jobs > 1:
            self.pool = ProcessPoolExecutor(max_workers=self.jobs, initializer=start_worker,
                                            initargs=(os.getpid(),))

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        self.close(abort=kind is not None)

    def close(self, abort=False):
        """End the pool. An abort kills the workers, and with them their ngspice, because a plain
        shutdown waits for every running batch."""
        if self.pool is None:
            return
        if abort:
            for process in list(self.pool._processes.values()):
                process.kill()
        self.pool.shutdown(cancel_futures=abort)
        self.pool = None

    def run(self, evaluations, keep=()):
        if not evaluations:
            return {}
        names = [evaluation.name for evaluation in evaluations]
        if len(set(names)) != len(names):
            raise WorkerError("two evaluations of one round share a name")
        shares = [evaluations[k::self.jobs] for k in range(self.jobs)]
        shares = [share for share in shares if share]
        started = time.monotonic()
        futures = []
        for number, share in enumerate(shares):
            folder = self.folder / f"worker{number}"
            folder.mkdir(parents=True, exist_ok=True)
            expected = self.settings.seconds_per_load + len(share) * self.settings.seconds_per_evaluation
            wanted = [name for name in keep if name in {e.name for e in share}]
            arguments = (folder, self.circuit, share, expected, self.spiceinit, wanted)
            futures.append(self.pool.submit(timed_batch, *arguments) if self.pool else timed_batch(*arguments))
        # Raise the first batch error at once, so that the run ends without waiting for the others
        if self.pool:
            wait(futures, return_when=FIRST_EXCEPTION)
            failed = [future for future in futures if future.done() and future.exception() is not None]
            futures = failed + [future for future in futures if future not in failed]
        results = {}
        round_seconds = 0.0
        for future in futures:
            try:
                found, seconds = future if isinstance(future, tuple) else future.result()
            except BrokenExecutor:
                raise WorkerError(f"a worker under {self.folder} ended before its batch did") from None
            results.update(found)
            round_seconds += seconds
        wall = time.monotonic() - started
        self.worker_seconds += round_seconds
        self.transients += len(evaluations)
        self.batches += len(shares)
        self.seconds += wall

        # Book the round to the part of the work that asked for it
        part = self.parts.setdefault(self.part, {"transients": 0, "batches": 0, "rounds": 0,
                                                 "worker_seconds": 0.0, "wall_seconds": 0.0})
        part["transients"] += len(evaluations)
        part["batches"] += len(shares)
        part["rounds"] += 1
        part["worker_seconds"] += round_seconds
        part["wall_seconds"] += wall
        return results
