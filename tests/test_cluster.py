# ------------------------------------------------------------------
#  test_cluster.py : characterisation jobs on a dask cluster
# ------------------------------------------------------------------

import json
import shutil
import subprocess
import sys
import time
import uuid
from concurrent.futures import ThreadPoolExecutor

import dask
import pytest
from distributed import LocalCluster

from totalizer_gen.characterise import cluster, library
from totalizer_gen.errors import CellError

from conftest import REPOSITORY

CORNER = "tt_025C_1v80"
NOWHERE = "tcp://127.0.0.1:1"

# A scheduler without a dashboard still serves info pages and metrics over HTTP,
# so the routes of scheduler and workers are emptied and its port left to the system.
NO_PAGES = {"distributed.scheduler.http.routes": [], "distributed.worker.http.routes": []}


@pytest.fixture(scope="module")
def scheduler(tmp_path_factory):
    """Address of a local cluster of two single-thread worker processes."""
    # The scheduler keeps its scratch folder in the temporary directory, not in local_directory.
    scratch = tmp_path_factory.mktemp("dask")
    with dask.config.set({**NO_PAGES, "temporary-directory": str(scratch)}), \
            LocalCluster(n_workers=2, threads_per_worker=1, processes=True, dashboard_address=None,
                         scheduler_kwargs={"dashboard_address": "127.0.0.1:0"},
                         local_directory=scratch) as local:
        yield local.scheduler_address


@pytest.fixture
def client(scheduler):
    with cluster.connect(scheduler) as connected:
        yield connected


def inputs(out):
    """An out folder holding INV_1's netlist and LEF, as extraction and layout leave them."""
    (out / "extracted").mkdir(parents=True)
    (out / "lef").mkdir()
    shutil.copy(REPOSITORY / "cells" / "INV_1.spice", out / "extracted" / "INV_1.spice")
    shutil.copy(REPOSITORY / "lef" / "INV_1.lef", out / "lef" / "INV_1.lef")
    return out


# ------------------------------------------------------------------
#  Jobs
# ------------------------------------------------------------------

def square(number):
    return number * number


def token():
    return uuid.uuid4().hex


def refuse(message):
    raise CellError(message)


def mark_later(path, seconds):
    time.sleep(seconds)
    path.write_text("ended\n")
    return path


# ------------------------------------------------------------------
#  Executor
# ------------------------------------------------------------------

def test_results_come_back_in_job_order(client):
    jobs = [(square, (number,)) for number in range(12)]
    assert cluster.run_all(client, jobs) == [number * number for number in range(12)]


def test_equal_jobs_are_each_run(client):
    first, second = cluster.run_all(client, [(token, ()), (token, ())])
    assert first != second


def test_first_failure_is_raised_after_every_job_ended(client, tmp_path):
    marker = tmp_path / "marker"
    jobs = [(refuse, ("first",)), (mark_later, (marker, 1.0)), (refuse, ("second",))]
    with pytest.raises(CellError, match="first"):
        cluster.run_all(client, jobs)
    assert marker.read_text() == "ended\n"


def test_importing_the_characteriser_starts_nothing_of_dask():
    program = ("import sys\n"
               "from totalizer_gen import cli\n"
               "from totalizer_gen.characterise import cluster, library\n"
               "print(sorted(name for name in sys.modules if name.split('.')[0] in ('dask', 'distributed')))\n")
    found = subprocess.run([sys.executable, "-c", program], capture_output=True, text=True, check=True)
    assert found.stdout.strip() == "[]"


# ------------------------------------------------------------------
#  Unreachable scheduler
# ------------------------------------------------------------------

@pytest.mark.parametrize("address", ["nonsense", "tcp://127.0.0.1", "bogus://127.0.0.1:1"])
def test_malformed_address_is_refused_naming_it(address):
    with pytest.raises(CellError, match=address):
        cluster.connect(address)


def test_scheduler_that_does_not_answer_fails_naming_it(monkeypatch):
    monkeypatch.setattr(cluster, "CONNECT_SECONDS", 1)
    with pytest.raises(CellError, match=NOWHERE):
        cluster.connect(NOWHERE)


def test_scheduler_without_workers_fails_naming_it(tmp_path, monkeypatch):
    monkeypatch.setattr(cluster, "CONNECT_SECONDS", 1)
    with dask.config.set({**NO_PAGES, "temporary-directory": str(tmp_path)}), \
            LocalCluster(n_workers=0, processes=True, dashboard_address=None,
                         scheduler_kwargs={"dashboard_address": "127.0.0.1:0"}, local_directory=tmp_path) as empty:
        with pytest.raises(CellError, match=f"{empty.scheduler_address} has no workers"):
            cluster.connect(empty.scheduler_address)


def test_unreachable_scheduler_writes_nothing(cells_file, tmp_path, monkeypatch):
    monkeypatch.setattr(cluster, "CONNECT_SECONDS", 1)
    out = inputs(tmp_path / "out")
    with pytest.raises(CellError, match=NOWHERE):
        library.characterise(cells_file, out, ["INV_1"], [CORNER], workers=2, size=3, scheduler=NOWHERE)
    assert not (out / "char").exists()


# ------------------------------------------------------------------
#  Characterisation
# ------------------------------------------------------------------

def test_cluster_records_equal_the_local_executor(cells_file, scheduler, tmp_path):
    # Both routes run at once: the local one in one session, the cluster's in two, one a worker,
    # so the records must also not hang on how the work was shared among sessions.
    routes = {"local": (None, 1), "cluster": (scheduler, 2)}
    folders = {route: inputs(tmp_path / route) for route in routes}
    with ThreadPoolExecutor(max_workers=2) as pool:
        for future in [pool.submit(library.characterise, cells_file, folders[route], ["INV_1"], [CORNER],
                                   workers=workers, size=3, scheduler=address)
                       for route, (address, workers) in routes.items()]:
            future.result()
    records = {}
    for route, out in folders.items():
        records[route] = json.loads((out / "char" / CORNER / "INV_1.json").read_text())
        assert records[route].pop("netlist") == str(out / "extracted" / "INV_1.spice")
    assert records["cluster"] == records["local"]
