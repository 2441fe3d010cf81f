"""Sequencer schedule of the pattern, against the RTL in Icarus"""

import shutil
import subprocess
from pathlib import Path

import pytest

from measure import sequence, stimulus

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "benches/pattern_controller.sv", ROOT / "rtl/sequencer.sv",
           ROOT / "model/purl_pair_model.sv", ROOT / "tests/cases/pattern_schedule_tb.sv"]


def simulate(listing_text, folder, cycles):
    """Pins before the first rising edge and at every one, Q at every falling edge, and the model's complaints."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    for source in SOURCES:
        assert source.is_file(), f"{source} is missing"
    listing, pins, binary = folder / "requests.memh", folder / "pins.txt", folder / "tb.vvp"
    listing.write_text(listing_text)
    top = "pattern_schedule_tb"
    build = ["iverilog", "-g2012", "-s", top, "-o", str(binary),
             f'-P{top}.REQUESTS="{listing}"', f'-P{top}.PINS="{pins}"', f"-P{top}.CYCLES={cycles}",
             *map(str, SOURCES)]
    print(f"compiling the request player, the sequencer and the model for {len(listing_text.split())} requests")
    subprocess.run(build, check=True, capture_output=True, text=True)
    print(f"running {cycles} cycles")
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise RuntimeError(f"vvp failed: {(done.stdout + done.stderr)[-500:]}")
    return read_log(pins.read_text())


def read_log(text):
    start, edges, outputs, complaints = None, [], {}, None
    for line in text.splitlines():
        words = line.split()
        if words[0] == "start":
            start = words[2:]
        elif words[0] == "pins":
            edges.append((int(words[1]), words[2:]))
        elif words[0] == "q":
            outputs[int(words[1])] = words[2]
        elif words[0] == "violations":
            complaints = int(words[1]), int(words[3])
        else:
            raise ValueError(f"unread line {line!r}")
    if complaints is None:
        raise ValueError("the log has no end")
    if start is None:
        raise ValueError("the log has no pins before the first rising edge")
    return start, edges, outputs, complaints


def expected_pins(cycle):
    return [str(int(cycle.enable)), str(int(cycle.write)), f"{cycle.address:05b}", f"{cycle.data:08b}",
            str(int(cycle.pair)), str(int(cycle.link))]


def compare(cycles, edges, outputs):
    """Cycles whose pins or read word differ from the schedule."""
    assert len(edges) == len(cycles), f"{len(edges)} rising edges against {len(cycles)} cycles"
    wrong = []
    for index, (cycle, (time_ps, pins)) in enumerate(zip(cycles, edges)):
        assert time_ps == round(sequence.edge_ns(index) * 1000), f"edge {index} at {time_ps} ps"
        if pins != expected_pins(cycle):
            wrong.append((index, "pins", pins))
        if cycle.read:
            word = outputs[time_ps + round(sequence.PERIOD_NS / 2 * 1000)]
            if word != f"{cycle.expected:08b}":
                wrong.append((index, "q", word))
    return wrong


def test_sequencer_issues_the_pattern_schedule(tmp_path):
    cycles = sequence.pattern()
    start, edges, outputs, complaints = simulate(stimulus.request_list(sequence.pattern_requests()), tmp_path,
                                                 len(cycles))
    assert complaints == (0, 0), "the model saw latch-window violations or linked conflicts"
    assert compare(cycles, edges, outputs) == []
    assert start == expected_pins(cycles[0]), "the pins were not reset 5 ns before the first rising edge"


def test_entry_and_exit_schedule(tmp_path):
    print("a write, entry, a dependable write to a row B address, exit and a read of each row")
    requests = [sequence.Request(True, 0b01101, 0x3C), sequence.Request(mode=True),
                sequence.Request(True, 0b10011, 0xA5), sequence.Request(mode=False),
                sequence.Request(False, 0b10001), sequence.Request(False, 0b10011)]
    words = [sequence.Cycle(True, True, address, 0x5A ^ address) for address in range(32)]
    contents = sequence.Memory()
    for word in words:
        contents.apply(word)
    requests = [sequence.Request(True, word.address, word.data) for word in words] + requests
    cycles = sequence.schedule(requests)
    _, edges, outputs, complaints = simulate(stimulus.request_list(requests), tmp_path, len(cycles))
    assert complaints == (0, 0)
    assert compare(cycles, edges, outputs) == []
    reads = [cycle.expected for cycle in cycles if cycle.read and not cycle.pair]
    assert reads[-2:] == [0xA5, 0xA5]


def test_schedule_with_a_shifted_cycle_fails(tmp_path):
    cycles = sequence.pattern()
    _, edges, outputs, _ = simulate(stimulus.request_list(sequence.pattern_requests()), tmp_path, len(cycles))
    late = [cycles[0], *cycles[:-1]]
    assert len(compare(late, edges, outputs)) > 100


def test_copy_data_wrong_fails(tmp_path):
    cycles = sequence.pattern()
    _, edges, outputs, _ = simulate(stimulus.request_list(sequence.pattern_requests()), tmp_path, len(cycles))
    index = next(i for i, cycle in enumerate(cycles) if cycle.write and cycle.data == 0xFF and not cycle.pair and i > 70)
    cycles[index] = sequence.Cycle(True, True, cycles[index].address, 0x00)
    assert [entry[0] for entry in compare(cycles, edges, outputs)] == [index]


def test_garbled_request_list_fails(tmp_path):
    with pytest.raises(RuntimeError, match="request player"):
        simulate("4000\nzz12\n", tmp_path, 4)


def test_empty_request_list_fails(tmp_path):
    with pytest.raises(RuntimeError, match="request player"):
        simulate("", tmp_path, 4)


def test_log_without_pins_before_the_first_edge_fails():
    print("reading a log that lacks the pins before the first rising edge, then one with them unknown")
    body = "pins 30000 0 0 00000 00000000 0 0\nq 40000 xxxxxxxx\nviolations 0 conflicts 0\n"
    with pytest.raises(ValueError, match="before the first rising edge"):
        read_log(body)
    start, _, _, _ = read_log("start 25000 x x xxxxx xxxxxxxx x x\n" + body)
    assert start != expected_pins(sequence.Cycle(enable=False))
