"""Random workload tests"""

from measure import sequence, stimulus, workload
from test_pattern_schedule import compare, simulate


def test_workload_covers_every_phase():
    cycles = sequence.SEQUENCES["workload"]()
    requests = workload.requests()
    assert requests == workload.requests(), "the workload is not repeatable"
    assert requests != workload.requests(workload.SEED + 1)
    assert [request.mode for request in requests if request.mode is not None] == [True, False, True]
    assert sorted(request.address for request in requests[:32]) == list(range(32))
    assert all(request.write for request in requests[:32])
    linked = [cycle for cycle in cycles if cycle.enable and cycle.pair]
    assert sum(cycle.write for cycle in linked) > 15 and sum(cycle.read for cycle in linked) > 30
    data = {request.data for request in requests if request.write}
    assert {1 << bit for bit in range(8)} <= data and {0xFF ^ 1 << bit for bit in range(8)} <= data
    assert sum(cycle.read for cycle in cycles) == 117


def test_sequencer_issues_the_workload_schedule(tmp_path):
    print("the workload's requests through the request player, the sequencer and the model in Icarus")
    cycles = sequence.SEQUENCES["workload"]()
    _, edges, outputs, complaints = simulate(stimulus.request_list(workload.requests()), tmp_path, len(cycles))
    assert complaints == (0, 0), "the model saw latch-window violations or linked conflicts"
    assert compare(cycles, edges, outputs) == []
