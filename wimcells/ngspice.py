"""Shared ngspice runner"""

import concurrent.futures
import multiprocessing
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

# Worker processes, one ngspice thread each
WORKERS = 2

# Points of one analysis (transient, DC or AC) before the run counts as failed
STEP_LIMIT = 200_000

DECK = "run.sp"
LOG = "run.log"
STOPPED = re.compile(r"condition met: stop|simulation interrupted", re.IGNORECASE)


class SpiceError(RuntimeError):
    """A run that failed, was stopped or left no output."""


@dataclass(frozen=True)
class Job:
    """One deck to run, and the files that it must write into its run folder."""

    name: str
    deck: str
    outputs: tuple = ()


@dataclass
class Result:
    """What a run printed and the text of each output file."""

    name: str
    stdout: str
    outputs: dict = field(default_factory=dict)


def limited(deck, step_limit):
    """Return the deck with a breakpoint one point past `step_limit` in each analysis.

    ngspice 45 counts the points of every transient, DC and AC analysis
    against `stop after`, pauses the analysis at the breakpoint and goes on
    with the control script, so the runner reads the pause from the log and
    fails the run. It also reports the breakpoint when a transient ends on
    that very point, so the breakpoint sits one point past the limit, and an
    analysis of exactly `step_limit` points passes.
    """
    lines = deck.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(starts) != 1:
        raise SpiceError(f"deck must have one .control line, found {len(starts)}")
    lines.insert(starts[0] + 1, f"stop after {step_limit + 1}")
    return "\n".join(lines) + "\n"


def _start_worker(slots, folder):
    global WORKER_FOLDER
    WORKER_FOLDER = Path(folder) / f"worker_{slots.get()}"
    WORKER_FOLDER.mkdir(parents=True, exist_ok=True)

    # Keep ngspice to one thread; its default is two
    (WORKER_FOLDER / ".spiceinit").write_text("set num_threads=1\n")


def _run(job, deck, step_limit, environment):
    folder = WORKER_FOLDER
    label = f"{job.name} in {folder}"

    # Clear the last run's outputs and write the deck
    for name in job.outputs:
        (folder / name).unlink(missing_ok=True)
    (folder / DECK).write_text(deck)

    # Run ngspice on one thread
    try:
        result = subprocess.run(["ngspice", "-b", DECK], cwd=folder, env=environment,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise SpiceError(f"{label}: ngspice is not on PATH") from None
    log = result.stdout + result.stderr
    (folder / LOG).write_text(log)

    # Fail a crash, a stopped analysis or a missing output
    if result.returncode != 0:
        raise SpiceError(f"{label}: ngspice exited with {result.returncode}; see {folder / LOG}")
    if STOPPED.search(log):
        raise SpiceError(f"{label}: an analysis passed {step_limit} points; see {folder / LOG}")
    outputs = {}
    for name in job.outputs:
        path = folder / name
        if not path.exists():
            raise SpiceError(f"{label}: ngspice wrote no {name}; see {folder / LOG}")
        outputs[name] = path.read_text()
    return Result(job.name, result.stdout, outputs)


class Runner:
    """A fixed pool of workers, each with its own run folder under `folder`."""

    def __init__(self, folder, workers=WORKERS, step_limit=STEP_LIMIT):
        if workers < 1 or step_limit < 1:
            raise ValueError("a runner needs at least one worker and a step limit of at least one")
        self.folder = Path(folder)
        self.workers = workers
        self.step_limit = step_limit

    def run(self, jobs, log=print):
        """Run every job and return its Result, in the order of `jobs`."""
        jobs = list(jobs)

        # Check every deck before the first run
        decks = [limited(job.deck, self.step_limit) for job in jobs]

        # Hand the caller's environment to every run, whatever the start method
        environment = dict(os.environ, OMP_NUM_THREADS="1")

        # Start one run folder per worker
        self.folder.mkdir(parents=True, exist_ok=True)
        context = multiprocessing.get_context()
        slots = context.Queue()
        for slot in range(self.workers):
            slots.put(slot)

        # Run the jobs and collect the results in job order
        results = []
        with concurrent.futures.ProcessPoolExecutor(self.workers, mp_context=context,
                                                    initializer=_start_worker,
                                                    initargs=(slots, self.folder)) as executor:
            futures = [executor.submit(_run, job, deck, self.step_limit, environment)
                       for job, deck in zip(jobs, decks)]

            # Cancel the jobs that have not started at the first failure, so
            # that a broken deck does not wait for the rest of the batch.
            try:
                for number, (job, future) in enumerate(zip(jobs, futures), 1):
                    results.append(future.result())
                    log(f"ngspice: {job.name} done ({number} of {len(jobs)})", flush=True)
            except BaseException:
                executor.shutdown(wait=True, cancel_futures=True)
                raise
        return results
