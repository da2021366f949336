"""Shared ngspice runner tests"""

import pytest

from wimcells import ngspice

TRANSIENT = """* RC transient, {name}
vin in 0 pulse(0 1 0 1n 1n 5u 10u)
r1 in out 1k
c1 out 0 1n

.control
echo num_threads = $num_threads
tran 1u {stop}u 0 1u
wrdata {output} v(out)
{extra}
.endc
.end
"""

SWEEP = """* Divider DC sweep
vin in 0 0
r1 in out 1k
r2 out 0 1k

.control
dc vin 0 1 {step}
wrdata sweep.txt v(out)
.endc
.end
"""


def transient(name="rc", stop=20, output="out.txt", extra=""):
    return ngspice.Job(name, TRANSIENT.format(name=name, stop=stop, output=output, extra=extra), (output,))


def points(text):
    """Count the data rows of a wrdata table."""
    return sum(1 for line in text.splitlines() if line.split() and not line.split()[0][0].isalpha())


def quiet(*args, **kwargs):
    pass


def test_deck_runs_and_writes_its_output(tmp_path):
    print("running one transient")
    [result] = ngspice.Runner(tmp_path).run([transient()], log=quiet)
    assert result.name == "rc"
    assert "num_threads = 1" in result.stdout
    assert points(result.outputs["out.txt"]) > 10


def test_transient_at_and_past_the_step_limit(tmp_path):
    # Count the transient's points under a loose limit
    print("counting the points of a transient")
    job = transient(stop=100)
    [free] = ngspice.Runner(tmp_path / "free").run([job], log=quiet)
    count = points(free.outputs["out.txt"])
    print(f"the transient has {count} points")

    # Pass at exactly the limit
    [exact] = ngspice.Runner(tmp_path / "exact", step_limit=count).run([job], log=quiet)
    assert points(exact.outputs["out.txt"]) == count

    # Fail one point past it
    print(f"running it with a limit of {count - 1} points")
    with pytest.raises(ngspice.SpiceError, match=f"passed {count - 1} points"):
        ngspice.Runner(tmp_path / "past", step_limit=count - 1).run([job], log=quiet)


def test_dc_sweep_at_and_past_the_step_limit(tmp_path):
    # Give a sweep of 0 to 1 V in 10 mV its 101 points and one fewer
    print("running a DC sweep of 101 points")
    job = ngspice.Job("divider", SWEEP.format(step=0.01), ("sweep.txt",))
    [exact] = ngspice.Runner(tmp_path / "exact", step_limit=101).run([job], log=quiet)
    assert points(exact.outputs["sweep.txt"]) == 101
    with pytest.raises(ngspice.SpiceError, match="passed 100 points"):
        ngspice.Runner(tmp_path / "past", step_limit=100).run([job], log=quiet)


@pytest.mark.parametrize("controls", [0, 2])
def test_control_line_count_other_than_one_fails(tmp_path, controls):
    print(f"running a deck with {controls} .control lines")
    deck = TRANSIENT.format(name="rc", stop=20, output="out.txt", extra="")
    if controls == 0:
        deck = deck.replace(".control\n", "")
    else:
        deck = deck.replace(".endc\n", ".endc\n.control\nop\n.endc\n")
    with pytest.raises(ngspice.SpiceError, match=f"one .control line, found {controls}"):
        ngspice.Runner(tmp_path).run([ngspice.Job("controls", deck, ("out.txt",))], log=quiet)
    assert not (tmp_path / "worker_0").exists()


def test_nonzero_exit_fails(tmp_path):
    print("running a deck that quits with status 3")
    with pytest.raises(ngspice.SpiceError, match="exited with 3"):
        ngspice.Runner(tmp_path).run([transient(extra="quit 3")], log=quiet)


def test_garbled_deck_fails(tmp_path):
    print("running a deck with an unknown subcircuit")
    deck = TRANSIENT.format(name="rc", stop=20, output="out.txt", extra="").replace(
        "c1 out 0 1n", "x1 out 0 no_such_cell")
    with pytest.raises(ngspice.SpiceError, match="exited with"):
        ngspice.Runner(tmp_path).run([ngspice.Job("garbled", deck, ("out.txt",))], log=quiet)


def test_missing_output_fails(tmp_path):
    print("asking for a file that the deck does not write")
    job = ngspice.Job("rc", TRANSIENT.format(name="rc", stop=20, output="out.txt", extra=""),
                      ("out.txt", "never.txt"))
    with pytest.raises(ngspice.SpiceError, match="wrote no never.txt"):
        ngspice.Runner(tmp_path).run([job], log=quiet)


def test_stale_output_is_cleared(tmp_path):
    # Leave an output from an earlier run in the worker folder
    print("running a deck over a stale output")
    runner = ngspice.Runner(tmp_path, workers=1)
    runner.run([transient(output="kept.txt")], log=quiet)
    job = ngspice.Job("rc", TRANSIENT.format(name="rc", stop=20, output="out.txt", extra=""), ("kept.txt",))
    with pytest.raises(ngspice.SpiceError, match="wrote no kept.txt"):
        runner.run([job], log=quiet)


def test_ngspice_not_on_path_fails(tmp_path, monkeypatch):
    print("running with an empty PATH")
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(ngspice.SpiceError, match="not on PATH"):
        ngspice.Runner(tmp_path / "run").run([transient()], log=quiet)


def test_results_come_back_in_job_order(tmp_path):
    # Make the first jobs the longest, so that later ones finish first
    print("running six transients of falling length on two workers")
    stops = [400, 300, 200, 40, 20, 10]
    jobs = [transient(name=f"rc_{stop}", stop=stop) for stop in stops]
    messages = []
    results = ngspice.Runner(tmp_path, workers=2).run(jobs, log=lambda text, **_: messages.append(text))
    assert [result.name for result in results] == [job.name for job in jobs]
    counts = [points(result.outputs["out.txt"]) for result in results]
    assert counts == sorted(counts, reverse=True) and len(set(counts)) == len(counts)
    assert messages[-1] == "ngspice: rc_10 done (6 of 6)"


def test_each_worker_has_its_own_folder_on_one_thread(tmp_path):
    print("running four transients on two workers")
    results = ngspice.Runner(tmp_path, workers=2).run(
        [transient(name=f"rc_{number}") for number in range(4)], log=quiet)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["worker_0", "worker_1"]
    for folder in tmp_path.iterdir():
        assert (folder / ".spiceinit").read_text() == "set num_threads=1\n"
    assert all("num_threads = 1" in result.stdout for result in results)


def test_first_failure_cancels_the_waiting_jobs(tmp_path):
    # Queue eight jobs behind one that fails, on one worker
    print("running a failing job ahead of eight others")
    jobs = [transient(name="fails", extra="quit 3")]
    jobs += [transient(name=f"rc_{number}", output=f"marker_{number}.txt") for number in range(8)]
    with pytest.raises(ngspice.SpiceError, match="fails in .* exited with 3"):
        ngspice.Runner(tmp_path, workers=1).run(jobs, log=quiet)
    ran = sorted(path.name for path in (tmp_path / "worker_0").glob("marker_*.txt"))
    print(f"ran after the failure: {ran}")
    assert "marker_7.txt" not in ran


@pytest.mark.parametrize("workers, step_limit", [(0, 10), (1, 0)])
def test_runner_without_workers_or_steps_fails(tmp_path, workers, step_limit):
    with pytest.raises(ValueError):
        ngspice.Runner(tmp_path, workers=workers, step_limit=step_limit)
