import os
import tomllib

import pytest

import recoverfit.pool
from recoverfit.arcs.constraint import COST
from recoverfit.characterise import Context, task_constraints
from recoverfit.plan import constraint_tables
from recoverfit.errors import RunError
from recoverfit.pool import ClusterPool, Pool
from tests.conftest import CELL, CONFIGS, TAU

pytestmark = pytest.mark.spice


@pytest.fixture(scope="module")
def scheduler():
    try:
        from distributed import LocalCluster
    except ImportError:
        pytest.fail("dask.distributed is not installed, so the cluster pool cannot be tested: "
                    "install it into the project's environment")
    with LocalCluster(n_workers=1, threads_per_worker=2, processes=True, dashboard_address=None) as cluster:
        yield cluster.scheduler_address


def context_of(testbed):
    options = tomllib.loads((CONFIGS / "sg13g2.toml").read_text())["simulation"]["options"]
    ports = tuple(testbed.kitdata["cells"][CELL]["ports"])
    return Context(testbed.kitdata["kit"], testbed.kitdata["header"], testbed.cell, ports, testbed.corner, options,
                   testbed.criteria, tau=TAU, cost=tuple(COST.items()))


def removal_corner(pool, context):
    table, = [table for table in constraint_tables(context.cell) if table["kind"] == "removal"]
    try:
        return pool.result(pool.submit(task_constraints, context, table, [(0, 0)], {}, None))
    finally:
        pool.close()


def test_cluster_gives_the_local_results(testbed, scheduler, tmp_path):
    context = context_of(testbed)
    local_build, cluster_build = (testbed.folder(tmp_path / name).parents[1] for name in ("local", "cluster"))
    pdk_root = os.environ.get("PDK_ROOT")
    # one run id, which each entry names as the run that measured it
    local = removal_corner(Pool(local_build, context.kit, pdk_root, 1, run_id="tt-20261222T120000Z"), context)
    remote = removal_corner(ClusterPool(cluster_build, context.kit, pdk_root, scheduler, run_id="tt-20261222T120000Z"),
                            context)
    assert remote == local and list(remote[0]["measured_by"]) == ["tt-20261222T120000Z"]
    assert list((cluster_build / "cache").rglob("*.json")) and list((local_build / "cache").rglob("*.json"))

    # each run's own folder goes once its record is written
    assert [folder.name for folder in (cluster_build / "runs").iterdir()] == ["cluster"]


def test_worker_with_another_tool_part_refused(testbed, scheduler, tmp_path, monkeypatch):
    monkeypatch.setattr(recoverfit.pool, "tool_part", lambda kit: "ngspice-0 and no OSDI files")
    with pytest.raises(RunError, match=r"^dask workers tcp://\S+ have another ngspice, OSDI files or .spiceinit "
                                       r"than this machine"):
        ClusterPool(tmp_path / "build", testbed.kitdata["kit"], os.environ.get("PDK_ROOT"), scheduler)
