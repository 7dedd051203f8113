import http.server
import os
import signal
import socket
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

import pytest

import recoverfit.pool
from recoverfit.cache import Cache
from recoverfit.cli import main
from recoverfit.errors import RecoverfitError
from recoverfit.kit import kit_stage, load_kit
from recoverfit.lock import build_lock

ROOT = Path(__file__).parents[1]
CONFIG = ROOT / "configs" / "sg13g2.toml"
CELL = "sg13g2_dfrbp_1"

# every wait is a count of polls of this many seconds
POLL = 0.05

# the connect time-out of each try, short so that the three tries end in seconds
QUICK = ("import sys\nimport recoverfit.pool\nfrom recoverfit import cli\nrecoverfit.pool.CONNECT_SECONDS = 1\n"
         "sys.exit(cli.main(sys.argv[1:]))\n")


@pytest.fixture(scope="module")
def kit_build(tmp_path_factory):
    build = tmp_path_factory.mktemp("stop") / "build"
    cells = tomllib.loads((ROOT / "configs" / "cells.toml").read_text())
    kit_stage(load_kit("ihp-sg13g2"), cells, [CELL], build)
    return build


def copy_of(build, tmp_path):
    target = tmp_path / "build"
    subprocess.run(["cp", "-r", str(build), str(target)], check=True)
    return target


def nothing_ran(build):
    assert not list((build / "runs").rglob("ngspice.log")) and not list((build / "cache").rglob("*.json"))


def finished(process, polls):
    for _ in range(polls):
        if process.poll() is not None:
            return True
        time.sleep(POLL)
    return False


def characterise_quick(build, address):
    with open(build.parent / "err", "w") as err:
        process = subprocess.Popen([sys.executable, "-c", QUICK, "--config", str(CONFIG), "--build", str(build),
                                    "characterise", "--cell", CELL, "--workers", "1", "--scheduler", address],
                                   stdout=subprocess.DEVNULL, stderr=err, cwd=ROOT)
    try:
        ended = finished(process, 400)
    finally:
        if process.poll() is None:
            process.kill()
        process.wait()
    assert ended, f"still waiting on {address} after 400 polls"
    return process.returncode, (build.parent / "err").read_text()


# the scheduler's address

class Silent:
    """A port that accepts and never says a word; counts its connections."""

    def __init__(self):
        self.server = socket.create_server(("127.0.0.1", 0))
        self.accepted = []
        self.thread = threading.Thread(target=self.serve, daemon=True)
        self.thread.start()

    def serve(self):
        while True:
            try:
                connection, _ = self.server.accept()
            except OSError:
                return
            self.accepted.append(connection)

    @property
    def address(self):
        return f"tcp://127.0.0.1:{self.server.getsockname()[1]}"

    def close(self):
        self.server.close()
        for connection in self.accepted:
            connection.close()


def test_silent_port_refused_after_the_tries(kit_build, tmp_path):
    build = copy_of(kit_build, tmp_path)
    listener = Silent()
    address = listener.address
    try:
        code, err = characterise_quick(build, address)
        tries = len(listener.accepted)
    finally:
        listener.close()
    assert code == 2
    assert err.splitlines() == [f"recoverfit: cannot reach the dask scheduler at {address}: "
                                f"{recoverfit.pool.CONNECT_TRIES} tries failed, the last with no answer in 1 s"]
    assert tries == recoverfit.pool.CONNECT_TRIES
    nothing_ran(build)


def test_http_server_refused(kit_build, tmp_path):
    build = copy_of(kit_build, tmp_path)
    server = http.server.ThreadingHTTPServer(("127.0.0.1", 0), http.server.SimpleHTTPRequestHandler)
    server.RequestHandlerClass.log_message = lambda *arguments: None
    thread = threading.Thread(target=server.serve_forever, daemon=True)
    thread.start()
    address = f"tcp://127.0.0.1:{server.server_address[1]}"
    try:
        code, err = characterise_quick(build, address)
    finally:
        server.shutdown()
        server.server_close()
    assert code == 2
    assert len(err.splitlines()) == 1
    assert err.startswith(f"recoverfit: cannot reach the dask scheduler at {address}: "
                          f"{recoverfit.pool.CONNECT_TRIES} tries failed")
    nothing_ran(build)


@pytest.mark.parametrize("address", ["not an address", "foo://bar:99", "tcp://127.0.0.1:0", "tcp://:8786"])
def test_garbled_address_refused(kit_build, tmp_path, capsys, address):
    build = copy_of(kit_build, tmp_path)
    code = main(["--config", str(CONFIG), "--build", str(build), "characterise", "--cell", CELL, "--workers", "1",
                 "--scheduler", address])
    err = capsys.readouterr().err
    assert code == 2
    assert len(err.splitlines()) == 1
    assert err.startswith(f"recoverfit: --scheduler {address!r} is not a scheduler address such as tcp://HOST:8786")
    nothing_ran(build)


def test_worker_address_refused(kit_build, tmp_path):
    try:
        from distributed import LocalCluster
    except ImportError:
        pytest.fail("dask.distributed is not installed: install the project's test extra")
    with LocalCluster(n_workers=1, threads_per_worker=1, processes=False, dashboard_address=None) as cluster:
        worker = next(iter(cluster.scheduler.workers))
        with pytest.raises(RecoverfitError, match=rf"^{worker} is not a dask scheduler: it answers as Worker$"):
            recoverfit.pool.reach_scheduler(worker, seconds=5)


# stop signals

def process_table():
    """pid: (parent, group, state, start) of every process in /proc."""
    table = {}
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            fields = (entry / "stat").read_text().rsplit(")", 1)[1].split()
        except (OSError, IndexError):
            continue
        table[int(entry.name)] = (int(fields[1]), int(fields[2]), fields[0], fields[19])
    return table


def tree(root, table):
    """The processes under root, with their start times, so that a reused pid is not taken for one of them."""
    found, parents = {}, [root]
    while parents:
        parent = parents.pop()
        for pid, (ppid, _, _, start) in table.items():
            if ppid == parent and pid not in found:
                found[pid] = start
                parents.append(pid)
    return found


def working_in(folder):
    """The live processes whose working directory is under folder."""
    found = []
    for entry in Path("/proc").iterdir():
        if entry.name.isdigit():
            try:
                cwd = Path(os.readlink(entry / "cwd"))
            except OSError:
                continue
            if cwd == folder or folder in cwd.parents:
                found.append(int(entry.name))
    return found


def alive(recorded, table):
    # a zombie has ended, whoever reaps it
    return sorted(pid for pid, start in recorded.items()
                  if pid in table and table[pid][3] == start and table[pid][2] != "Z")


def ngspice_of(pids):
    names = []
    for pid in pids:
        try:
            names.append(Path(f"/proc/{pid}/comm").read_text().strip())
        except OSError:
            pass
    return [name for name in names if name == "ngspice"]


def start_run(build, *extra):
    """The run, its output in files because a process it leaves behind would hold a pipe open. SIGINT and SIGHUP
    are put back to their defaults, as a terminal gives them, in case pytest was started ignoring them (a background
    job, nohup)."""
    with open(build.parent / "out", "w") as out, open(build.parent / "err", "w") as err:
        return subprocess.Popen([sys.executable, "-m", "recoverfit", "--config", str(CONFIG), "--build", str(build),
                                 "characterise", "--cell", CELL, "--workers", "2", *extra],
                                stdout=out, stderr=err, cwd=ROOT, process_group=0,
                                preexec_fn=defaults)


def defaults():
    for number in (signal.SIGINT, signal.SIGHUP):
        signal.signal(number, signal.SIG_DFL)


def errors(build):
    return (build.parent / "err").read_text().splitlines()


def wait_for_ngspice(process, build, records=1):
    """The processes of the run once an ngspice of its own runs and the cache holds `records` records."""
    for _ in range(3000):
        assert process.poll() is None, f"the run ended first: {errors(build)}"
        table = process_table()
        recorded = tree(process.pid, table)
        running = working_in(build / "runs")
        if ngspice_of(running) and len(list((build / "cache").rglob("*.json"))) >= records:
            return {**recorded, **tree(process.pid, process_table())}
        time.sleep(POLL)
    pytest.fail("no ngspice of the run after 3000 polls")


def end_all(process, recorded, build):
    """Kill whatever is left of a run that a failed test leaves behind."""
    table = process_table()
    for pid in alive({**recorded, **tree(process.pid, table)}, table) + working_in(build / "runs") + [process.pid]:
        try:
            os.kill(pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
    process.wait()


def left_behind(recorded, build):
    """The processes of the run still alive after a bounded number of polls."""
    for _ in range(100):
        table = process_table()
        left = alive({**recorded, **{pid: table[pid][3] for pid in working_in(build / "runs") if pid in table}}, table)
        if not left:
            return []
        time.sleep(POLL)
    return left


def lock_free(build):
    try:
        with build_lock(build, "test"):
            return True
    except RecoverfitError:
        return False


def readable(build):
    """The keys of the cache, every one of which must read back as a record."""
    cache = Cache(build / "cache")
    keys = [path.stem for path in (build / "cache").rglob("*.json")]
    return [key for key in keys if cache.get(key) is None], keys


# a run in the main process, as check-entry makes, with an ngspice that outlasts any test
SINGLE = """
import sys
from pathlib import Path
from recoverfit.kit import load_kit
from recoverfit.pool import Stopped, stop_on_signals
from recoverfit.spice import Probes, Run, Runner
stop_on_signals()
runner = Runner(load_kit("ihp-sg13g2"), Path(sys.argv[1]), executable=sys.argv[2])
try:
    runner.simulate(Run("long", "* long\\n.end\\n", Probes(1.2, ["q"]), 1e-9))
except Stopped as stop:
    sys.exit(128 + stop.number)
"""


def test_single_run_ngspice_ended(tmp_path):
    fake = tmp_path / "ngspice"
    fake.write_text(f"#!/bin/sh\necho $$ > {tmp_path / 'pid'}\nexec sleep 60\n")
    fake.chmod(0o755)
    process = subprocess.Popen([sys.executable, "-c", SINGLE, str(tmp_path / "runs"), str(fake)], cwd=ROOT)
    pid, gone = None, False
    try:
        for _ in range(400):
            text = (tmp_path / "pid").read_text().strip() if (tmp_path / "pid").is_file() else ""
            if text:
                pid = int(text)
                break
            time.sleep(POLL)
        assert pid, "the fake ngspice did not start in 400 polls"
        os.kill(process.pid, signal.SIGTERM)
        assert finished(process, 400)
        for _ in range(100):
            state = process_table().get(pid)
            if state is None or state[2] == "Z":
                gone = True
                break
            time.sleep(POLL)
    finally:
        if process.poll() is None:
            process.kill()
        process.wait()
        if pid and not gone:
            os.kill(pid, signal.SIGKILL)
    assert process.returncode == 143
    assert gone


# the main process killed outright, its forked child left behind
ORPHAN = """
import multiprocessing, os, sys, time
from recoverfit.lock import build_lock
with build_lock(sys.argv[1], "recoverfit characterise"):
    child = multiprocessing.get_context("fork").Process(target=time.sleep, args=(60,))
    child.start()
    print(child.pid, flush=True)
    os._exit(0)
"""


def test_lock_not_kept_by_a_forked_child(tmp_path):
    build = tmp_path / "build"
    with open(tmp_path / "child", "w") as out:
        subprocess.run([sys.executable, "-c", ORPHAN, str(build)], stdout=out, cwd=ROOT, check=True)
    child = int((tmp_path / "child").read_text())
    try:
        # the child closes its copy just after the fork, which may come after the parent's end
        free = False
        for _ in range(100):
            free = lock_free(build)
            if free:
                break
            time.sleep(POLL)
        assert process_table()[child][2] != "Z"
        assert free
    finally:
        os.kill(child, signal.SIGKILL)


@pytest.fixture(scope="module")
def kit_run(tmp_path_factory):
    """A build folder with `recoverfit kit` run in it."""
    build = tmp_path_factory.mktemp("kitrun") / "build"
    subprocess.run([sys.executable, "-m", "recoverfit", "--config", str(CONFIG), "--build", str(build), "kit"],
                   check=True, cwd=ROOT, capture_output=True)
    return build


@pytest.mark.spice
@pytest.mark.parametrize("name, group",
                         [("SIGINT", True), ("SIGTERM", False), ("SIGINT", False), ("SIGHUP", False)],
                         ids=["SIGINT to the process group", "SIGTERM to the main process",
                              "SIGINT to the main process", "SIGHUP to the main process"])
def test_one_signal_stops_the_run(kit_run, tmp_path, name, group):
    build = copy_of(kit_run, tmp_path)
    number = signal.Signals[name]
    process = start_run(build)
    recorded = {}
    try:
        recorded = wait_for_ngspice(process, build)
        before = {path.name for path in (build / "cache").rglob("*.json")}
        if group:
            os.killpg(process.pid, number)
        else:
            os.kill(process.pid, number)
        assert finished(process, 600), "the run went on after the signal"
        left = left_behind(recorded, build)
    finally:
        end_all(process, recorded, build)
    assert process.returncode == 128 + number
    assert errors(build) == [f"recoverfit: stopped by {name} (the runs finished so far stay in {build / 'cache'})"]
    assert left == []
    assert lock_free(build)
    unreadable, keys = readable(build)
    assert unreadable == []
    assert before <= {f"{key}.json" for key in keys}


@pytest.mark.spice
def test_one_signal_stops_a_cluster_run(kit_run, tmp_path):
    try:
        from distributed import LocalCluster
    except ImportError:
        pytest.fail("dask.distributed is not installed: install the project's test extra")
    build = copy_of(kit_run, tmp_path)
    with LocalCluster(n_workers=1, threads_per_worker=2, processes=True, dashboard_address=None) as cluster:
        scheduler = cluster.scheduler
        process = start_run(build, "--scheduler", cluster.scheduler_address)
        try:
            wait_for_ngspice(process, build, records=0)
            assert len(scheduler.clients) > 1 and scheduler.tasks
            os.kill(process.pid, signal.SIGINT)
            assert finished(process, 600), "the run went on after the signal"
            assert process.returncode == 130
            assert errors(build) == [f"recoverfit: stopped by SIGINT (the runs finished so far stay in "
                                     f"{build / 'cache'})"]
            assert lock_free(build)

            # the client has left and its tasks are released
            for _ in range(600):
                if set(scheduler.clients) <= {"fire-and-forget"} and not scheduler.tasks:
                    break
                time.sleep(POLL)
            assert set(scheduler.clients) <= {"fire-and-forget"}
            assert not scheduler.tasks

            # a task that had started on the worker runs on to its end, as dask cannot stop a running task
            for _ in range(1200):
                if not working_in(build / "runs"):
                    break
                time.sleep(POLL)
        finally:
            end_all(process, {}, build)
