# ----------------------------------------------------------------------------
# test_dask.py   characterisation through a Dask scheduler
# ----------------------------------------------------------------------------

from pathlib import Path

from distributed import Client, LocalCluster

from mabrik.characterisation import characterize as ch
from mabrik.characterisation import function, liberty

CELL = "mab_inv_4"
NETLIST = ch.EXTRACTED / f"{CELL}.spice"


def typical_liberty(folder: Path, pool=None) -> str:
    assert NETLIST.exists(), f"{NETLIST} is missing; run make extract"
    corner = next(c for c in ch.corners() if c.name == "tt")
    figures = ch.characterize([CELL], [corner], folder, workers=2, pool=pool)
    return liberty.library(corner, [figures["tt"][CELL]], {CELL: function.load(CELL)})


def test_a_local_cluster_gives_the_same_liberty_as_the_process_pool(tmp_path):
    local = typical_liberty(tmp_path / "local")
    with LocalCluster(host="127.0.0.1", n_workers=2, threads_per_worker=1, processes=True,
                      dashboard_address=None) as cluster, Client(cluster) as client:
        remote = typical_liberty(tmp_path / "dask", client.get_executor())
    assert "cell_rise" in local
    assert remote == local
