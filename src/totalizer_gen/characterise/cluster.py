# ------------------------------------------------------------------
#  cluster.py : jobs sent to a running dask.distributed scheduler
# ------------------------------------------------------------------

from ..errors import CellError

# Seconds to reach the scheduler before giving up
CONNECT_SECONDS = 10


def connect(address, timeout=None):
    """A client of the scheduler at `address`. One that does not answer in time raises naming it."""
    # An empty address would make distributed start a cluster of its own, with a dashboard.
    if not address:
        raise CellError("no dask scheduler address given")
    from distributed import Client
    from distributed.comm import get_address_host_port

    # A malformed address is refused here, because a client built on one lingers until exit.
    try:
        get_address_host_port(address)
    except ValueError as error:
        raise CellError(f"{address} is not a dask scheduler address: {error}") from error

    seconds = timeout or CONNECT_SECONDS
    try:
        client = Client(address, timeout=seconds, set_as_default=False)
    except (OSError, TimeoutError) as error:
        raise CellError(f"no dask scheduler reachable at {address} within {seconds} s: {error}") from error

    # Jobs sent to a scheduler without workers would wait for ever.
    try:
        client.wait_for_workers(1, timeout=seconds)
    except TimeoutError as error:
        client.close()
        raise CellError(f"the dask scheduler at {address} has no workers after {seconds} s") from error
    return client


def run_all(client, jobs):
    """Runs (function, arguments) jobs on the client's workers; returns their results in order.
    The first failure is raised once every job has ended."""
    futures = [client.submit(function, *arguments, pure=False) for function, arguments in jobs]

    # Every job ends before any failure is raised
    for future in futures:
        future.exception()
    return [future.result() for future in futures]
