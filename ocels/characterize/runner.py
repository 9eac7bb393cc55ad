# ------------------------------------------------------------------------------
# runner.py    ngspice runs, one folder and one thread each
# ------------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ocels.characterize.decks import spiceinit

NUMBER  = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEASURE = re.compile(rf"^\s*([A-Za-z_][\w()]*)\s*=\s*({NUMBER})(?:\s|$)")


class RunError(Exception):
    pass


def workers():
    return len(os.sched_getaffinity(0))


def measures(text, wanted, where, optional=()):
    """the wanted figures, which must all be there, and those of the optional ones that are"""
    found = {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if match and (match.group(1) in wanted or match.group(1) in optional):
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in wanted if name not in found]
    if missing:
        raise RunError(f"{where}: ngspice gave no value for {', '.join(missing)}")
    return found


def run_one(folder, deck, wanted, optional=()):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True)
    except OSError as error:
        raise RunError(f"{folder}: ngspice did not start: {error}") from None
    (folder / "ngspice.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RunError(f"{folder}: ngspice exited with {result.returncode}, see ngspice.out")
    return measures(result.stdout, wanted, folder, optional)


def run(jobs, work):
    """runs (name, deck, wanted) or (name, deck, wanted, optional) jobs and returns their measures by name"""
    work = Path(work)
    if shutil.which("ngspice") is None:
        raise RunError("ngspice is not on PATH")

    names = [job[0] for job in jobs]
    if len(set(names)) != len(names):
        raise RunError("two decks share one name")

    with ThreadPoolExecutor(max_workers=workers()) as pool:
        futures = {job[0]: pool.submit(run_one, work / job[0], *job[1:]) for job in jobs}
        errors  = []
        results = {}
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except RunError as error:
                errors.append(str(error))
    if errors:
        raise RunError("\n".join(sorted(errors)))
    return results
