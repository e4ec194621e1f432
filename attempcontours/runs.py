"""Run folders and published results."""

import fcntl
import hashlib
import json
import os
import shutil
import signal
import tempfile
import time
from contextlib import contextmanager
from pathlib import Path

# Published parts in the order they are put in place. The reports go last, so that a set cut short
# while it is being published has no reports and every reader refuses it.
PUBLISHED = ("keep", "liberty", "fingerprints", "contours", "reports")
MANIFEST = "run.json"
SIGNALS = (signal.SIGINT, signal.SIGTERM)


class RunError(Exception):
    pass


class Stopped(Exception):
    """The run was stopped by a signal."""


class Run:
    """The folder of one run: its work, and its results until they are published."""

    def __init__(self, out):
        self.out = Path(out)
        runs = self.out / "runs"
        runs.mkdir(parents=True, exist_ok=True)

        # Make and lock the folder, and clear finished ones, while no other run does the same
        with held(runs / ".lock"):
            stamp = time.strftime("%Y%m%d-%H%M%S")
            self.folder = Path(tempfile.mkdtemp(prefix=f"{stamp}-", dir=runs)).resolve()
            self.folder.chmod(0o755)
            self.id = self.folder.name

            # Hold the lock for the life of the run, so that a later run leaves its folder alone
            self.lock = os.open(self.folder / "lock", os.O_CREAT | os.O_WRONLY, 0o644)
            fcntl.flock(self.lock, fcntl.LOCK_EX)
            remove_finished(runs, self.folder)

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        self.close()

    def close(self):
        if self.lock is not None:
            os.close(self.lock)
            self.lock = None

    def work(self, *parts):
        folder = self.folder.joinpath("work", *parts)
        folder.mkdir(parents=True)
        return folder

    def staged(self, published):
        """Path in this run's folder of a published path under the build folder."""
        return self.folder / Path(published).relative_to(self.out)

    def publish(self, parts=PUBLISHED):
        """Replace the published set, or the given parts of it, with this run's own. A signal that
        comes meanwhile waits until the set is whole, since a stop between two renames would leave
        none."""
        # Hold the signals by handler, since another thread of the process may take them
        caught = []
        previous = {number: signal.signal(number, lambda number, frame: caught.append(number))
                    for number in SIGNALS}
        try:
            self.put_in_place(parts)
        finally:
            for number, handler in previous.items():
                signal.signal(number, handler)
            for number in caught[:1]:
                signal.raise_signal(number)

    def put_in_place(self, parts):
        unknown = set(parts) - set(PUBLISHED)
        if unknown:
            raise RunError(f"run {self.id}: {', '.join(sorted(unknown))} is not a published part")
        parts = [part for part in PUBLISHED if part in parts]
        if "reports" in parts:
            reports = sorted(str(path.relative_to(self.folder / "reports"))
                             for path in self.folder.glob("reports/*/*.json"))
            if not reports:
                raise RunError(f"run {self.id} has no reports to publish")
            (self.folder / "reports" / MANIFEST).write_text(json.dumps({"run_id": self.id, "reports": reports}) + "\n")
        for part in ("fingerprints", "contours"):
            if parts == [part] and not (self.folder / part).exists():
                raise RunError(f"run {self.id} has no {part} to publish")

        # Retire the old set, reports first
        retired = self.folder / "retired"
        retired.mkdir()
        for part in reversed(parts):
            if (self.out / part).exists():
                (self.out / part).rename(retired / part)

        # Put the new set in place, reports last
        for part in parts:
            if (self.folder / part).exists():
                (self.folder / part).rename(self.out / part)
        shutil.rmtree(retired)


@contextmanager
def held(path):
    """Hold an exclusive lock on a file for the length of a block."""
    handle = os.open(path, os.O_CREAT | os.O_WRONLY, 0o644)
    try:
        fcntl.flock(handle, fcntl.LOCK_EX)
        yield
    finally:
        os.close(handle)


def remove_finished(runs, own):
    """Remove the folders of earlier runs whose lock no process holds."""
    for folder in runs.iterdir():
        if folder == own or not folder.is_dir():
            continue
        try:
            handle = os.open(folder / "lock", os.O_RDONLY)
        except FileNotFoundError:
            handle = None
        try:
            if handle is not None:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            continue
        finally:
            if handle is not None:
                os.close(handle)
        shutil.rmtree(folder, ignore_errors=True)


def file_digest(path):
    """SHA-256 of a file's bytes, which ties a report to the Liberty it was written with."""
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def read_reports(out):
    """Reports of the published run, each checked against its Liberty and the run's list."""
    out = Path(out)
    folder = out / "reports"
    paths = sorted(folder.glob("*/*.json"))
    libraries = set((out / "liberty").glob("*/*.lib"))
    if not paths:
        held = f"; {len(libraries)} Liberty files under {out / 'liberty'} have none" if libraries else ""
        raise RunError(f"no run report under {folder}{held}")

    # Read the run's list of reports
    try:
        manifest = json.loads((folder / MANIFEST).read_text())
        listed, run_id = sorted(manifest["reports"]), manifest["run_id"]
    except (OSError, UnicodeDecodeError, ValueError, KeyError, TypeError) as problem:
        raise RunError(f"{folder / MANIFEST} cannot be read ({problem}); the reports are not from one whole run") from None
    found = [str(path.relative_to(folder)) for path in paths]
    if found != listed:
        raise RunError(f"{folder} holds {', '.join(found)}, but run {run_id} published {', '.join(listed)}")

    # Check each report against its Liberty
    reports = []
    for path in paths:
        try:
            report = json.loads(path.read_text())
        except (OSError, UnicodeDecodeError, ValueError) as problem:
            raise RunError(f"report {path} cannot be read ({problem})") from None
        if not isinstance(report, dict) or not all(isinstance(report.get(key), str)
                                                   for key in ("run_id", "kit", "corner")):
            raise RunError(f"report {path} names no run id, kit and corner")
        if report["run_id"] != run_id:
            raise RunError(f"report {path} is from run {report['run_id']}, but run {run_id} is published")
        library = out / "liberty" / report["kit"] / f"{report['corner']}.lib"
        if not library.is_file():
            raise RunError(f"report {path} has no Liberty {library}")
        if report.get("liberty_sha256") != file_digest(library):
            raise RunError(f"report {path} is from run {run_id}, but {library} is not the Liberty it wrote")
        libraries.discard(library)
        reports.append(report)
    if libraries:
        raise RunError(f"{sorted(libraries)[0]} has no report under {folder}")
    return reports


def clear_incomplete(out, log=print):
    """Remove a published set that is not one whole run, so that a failed run leaves a whole one or none."""
    out = Path(out)
    # Fingerprints and contours are published on their own too, so they are not part of the whole set
    parts = [part for part in PUBLISHED if part not in ("fingerprints", "contours")]
    if not any((out / part).exists() for part in parts):
        return
    try:
        read_reports(out)
    except RunError as problem:
        log(f"removing the published results under {out}: {problem}")
        for part in parts:
            shutil.rmtree(out / part, ignore_errors=True)


@contextmanager
def stopping_on_signals():
    """Turn SIGINT and SIGTERM into Stopped, so that the run ends its workers on the way out."""
    def stop(number, frame):
        # Ignore a second signal while the workers are being ended
        for other in SIGNALS:
            signal.signal(other, signal.SIG_IGN)
        raise Stopped(f"stopped by {signal.Signals(number).name}")

    previous = {number: signal.signal(number, stop) for number in SIGNALS}
    try:
        yield
    finally:
        for number, handler in previous.items():
            signal.signal(number, handler)
