"""Pattern checker tests"""

import dataclasses

import numpy
import pytest

from measure import pattern_check, sequence, waveform

VDD = 1.8
STEP_NS = 0.1
Q_DELAY_NS = 3.0
WORDLINE_NS = (1.0, 4.0)


def ideal(cycles, q_delay_ns=Q_DELAY_NS):
    """Waveforms of a macro that does exactly what the mode table says."""
    stop = sequence.edge_ns(len(cycles)) + 1
    time = numpy.arange(0, stop, STEP_NS)
    table = {"time": time * 1e-9}
    for bit in range(sequence.BITS):
        table[f"q{bit}"] = numpy.zeros_like(time)
    for row in range(sequence.ROWS):
        table[f"xdut.wl{row}"] = numpy.zeros_like(time)
    for pair in range(sequence.PAIRS):
        table[f"xdut.ctrl{pair}"] = numpy.zeros_like(time)
    for index, cycle in enumerate(cycles):
        edge = sequence.edge_ns(index)
        if cycle.read:
            for bit in range(sequence.BITS):
                table[f"q{bit}"][time >= edge + q_delay_ns] = VDD * ((cycle.expected >> bit) & 1)
        for row in sequence.rows_raised(cycle):
            window = (time >= edge + WORDLINE_NS[0]) & (time <= edge + WORDLINE_NS[1])
            table[f"xdut.wl{row}"][window] = VDD
        for pair in range(sequence.PAIRS):
            table[f"xdut.ctrl{pair}"][time >= edge - sequence.INPUT_LEAD_NS + 1] = VDD * cycle.link
    return table


def test_ideal_macro_has_no_errors():
    print("checking an ideal macro")
    errors = pattern_check.check(ideal(sequence.pattern()), sequence.pattern(), VDD)
    assert errors == pattern_check.Errors(0, 0, 0, 80)


def test_flipped_bit_counts_once():
    cycles = sequence.pattern()
    table = ideal(cycles)
    index = next(i for i, cycle in enumerate(cycles) if cycle.read and cycle.expected == 0xFF)
    when = numpy.abs(table["time"] - sequence.sample_ns(index) * 1e-9) < 2e-9
    table["q3"][when] = 0
    assert pattern_check.check(table, cycles, VDD).data == 1


def test_late_output_is_an_error():
    print("outputs that change after the sample time")
    cycles = sequence.pattern()
    late = ideal(cycles, q_delay_ns=sequence.SAMPLE_DELAY_NS + 1)
    assert pattern_check.check(late, cycles, VDD).data > 20


def test_half_level_output_is_an_error():
    cycles = sequence.pattern()
    table = ideal(cycles)
    table["q0"] = numpy.full_like(table["q0"], VDD / 2)
    assert pattern_check.check(table, cycles, VDD).data == 80


def force_wordline_b(table, cycles, chosen, window_ns, level):
    """Hold WLB of the first cycle that chosen picks at a level over a window after its edge."""
    index = next(i for i, cycle in enumerate(cycles) if chosen(cycle))
    pair, _, _ = sequence.decode(cycles[index].address)
    edge = sequence.edge_ns(index)
    window = (table["time"] >= (edge + window_ns[0]) * 1e-9) & (table["time"] <= (edge + window_ns[1]) * 1e-9)
    table[f"xdut.wl{2 * pair + 1}"][window] = level


def test_wordline_b_in_dependable_read_is_an_error():
    cycles = sequence.pattern()
    table = ideal(cycles)
    force_wordline_b(table, cycles, lambda cycle: cycle.pair and cycle.read, (1, 4), VDD)
    errors = pattern_check.check(table, cycles, VDD)
    assert (errors.wordline, errors.data) == (1, 0)


def test_missing_wordline_b_in_dependable_write_is_an_error():
    cycles = sequence.pattern()
    table = ideal(cycles)
    force_wordline_b(table, cycles, lambda cycle: cycle.enable and cycle.pair and cycle.write, (0, 10), 0)
    assert pattern_check.check(table, cycles, VDD).wordline == 1


def test_ctrl_short_of_vdd_is_an_error():
    print("CTRL at 90% of VDD in dependable mode")
    cycles = sequence.pattern()
    table = ideal(cycles)
    table["xdut.ctrl2"] = table["xdut.ctrl2"] * 0.9
    linked = sum(cycle.link for cycle in cycles)
    assert pattern_check.check(table, cycles, VDD).ctrl == linked


def test_ctrl_left_low_is_counted_in_both_orders():
    cycles = sequence.pattern()
    table = ideal(cycles)
    table["xdut.ctrl0"] = numpy.zeros_like(table["xdut.ctrl0"])
    table["xdut.ctrl7"] = numpy.full_like(table["xdut.ctrl7"], VDD)
    linked = sum(cycle.link for cycle in cycles)
    errors = pattern_check.check(table, cycles, VDD)
    assert errors.ctrl == linked + (len(cycles) - linked)


def test_short_table_fails():
    cycles = sequence.pattern()
    table = ideal(cycles)
    keep = table["time"] < 1e-6
    short = {name: values[keep] for name, values in table.items()}
    with pytest.raises(ValueError):
        pattern_check.check(short, cycles, VDD)


def test_missing_column_fails():
    cycles = sequence.pattern()
    table = ideal(cycles)
    del table["xdut.wl5"]
    with pytest.raises(KeyError):
        pattern_check.check(table, cycles, VDD)


def test_reads_cover_both_modes():
    cycles = sequence.pattern()
    assert len(cycles) == 151
    assert sum(cycle.read and cycle.pair for cycle in cycles) == 32
    assert sum(cycle.read and not cycle.pair for cycle in cycles) == 48


def test_entry_copies_row_a_before_the_mode_changes():
    cycles = sequence.pattern()
    change = next(i for i, cycle in enumerate(cycles) if cycle.link)
    assert not cycles[change].enable and cycles[change].pair
    copies = cycles[change - 32:change]
    for read, write in zip(copies[::2], copies[1::2]):
        assert read.read and not read.pair and sequence.decode(read.address)[1] == 0
        assert write.write and not write.pair and write.address == read.address | 2
        assert write.data == read.expected


def test_dependable_read_after_entry_expects_row_a():
    cycles = sequence.pattern()
    first = next(cycle for cycle in cycles if cycle.pair and cycle.read)
    assert first.expected == sequence.checkerboard(first.address)


def test_schedule_waits_out_reset_and_the_mode_request():
    cycles = sequence.pattern()
    first = sequence.RESET_CYCLES + sequence.SYNCHRONISER_CYCLES + 1
    assert not any(cycle.enable for cycle in cycles[:first])
    assert cycles[first] == sequence.Cycle(True, True, 0, sequence.checkerboard(0))
    change = next(i for i, cycle in enumerate(cycles) if cycle.link)
    request = change - 33
    assert not cycles[request].enable and not cycles[request].pair
    assert cycles[request - 1].read and cycles[request - 1].address == 31


def test_idle_cycles_keep_the_last_pins():
    cycles = sequence.pattern()
    change = next(i for i, cycle in enumerate(cycles) if cycle.link)
    last_copy = cycles[change - 1]
    assert dataclasses.replace(cycles[change], enable=True, pair=False, link=False) == last_copy


def test_dependable_access_ignores_the_row_bit():
    requests = [sequence.Request(True, address, address) for address in range(32)]
    requests += [sequence.Request(mode=True), sequence.Request(True, 0b10110, 0x81), sequence.Request(False, 0b10100)]
    cycles = sequence.schedule(requests)
    write, read = cycles[-2:]
    assert (write.address, write.pair, write.link) == (0b10100, True, True)
    assert read.expected == 0x81
    words = sequence.Memory()
    for cycle in cycles:
        words.apply(cycle)
    assert words.cells[11][2 * 7 + 0] == 1 and words.cells[10][2 * 7 + 0] == 1


def test_exit_lowers_pair_and_link_with_en_low():
    requests = [sequence.Request(True, address, 0) for address in range(32)]
    requests += [sequence.Request(mode=True), sequence.Request(mode=False), sequence.Request(False, 2)]
    cycles = sequence.schedule(requests)
    assert [(cycle.enable, cycle.link) for cycle in cycles[-4:]] == [(False, True), (False, True), (False, False), (True, False)]


def test_request_for_the_held_mode_fails():
    with pytest.raises(ValueError, match="already held"):
        sequence.schedule([sequence.Request(mode=False)])


def test_memory_refuses_unwritten_read():
    with pytest.raises(ValueError):
        sequence.predicted([sequence.Cycle(True, False, 5)])


def test_main_reads_the_run_folder(tmp_path, monkeypatch, capsys):
    from test_quiet_cells import cell_levels
    cycles = sequence.pattern()
    table = {name: values[::5] for name, values in ideal(cycles).items()}
    table |= cell_levels(table["time"], cycles)
    names = ["time", *[name for name in table if name != "time"]]
    header = " ".join(name if name == "time" else f"v({name})" for name in names)
    numpy.savetxt(tmp_path / "pattern.txt", numpy.column_stack([table[name] for name in names]), header=header, comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    pattern_check.main()
    assert "errors = 0" in capsys.readouterr().out.split("\n")


def test_main_fails_without_a_table(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(FileNotFoundError):
        pattern_check.main()


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "pattern.txt"
    path.write_text("time v(q0)\n0 0\n1e-9 nan\n")
    with pytest.raises(ValueError):
        waveform.read_table(path)
    path.write_text("time v(q0)\n0 0\n1e-9\n")
    with pytest.raises(ValueError):
        waveform.read_table(path)


def test_bad_supply_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "fast")
    with pytest.raises(ValueError):
        waveform.supply()


def write_table(path, table):
    names = ["time", *[name for name in table if name != "time"]]
    header = " ".join(name if name == "time" else f"v({name})" for name in names)
    numpy.savetxt(path, numpy.column_stack([table[name] for name in names]), header=header, comments="")


def test_macro_contents_hold_equal_rows():
    cells = sequence.macro_contents()
    for pair in range(sequence.PAIRS):
        assert cells[2 * pair] == cells[2 * pair + 1]
    assert cells[0][:2] == [0, 1]


def test_main_checks_the_macro_bench(tmp_path, monkeypatch, capsys):
    print("checking an ideal and a faulty macro bench run")
    cycles = sequence.macro_sequence()
    table = ideal(cycles)
    write_table(tmp_path / "macro.txt", table)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    pattern_check.main(["macro"])
    assert "errors = 0" in capsys.readouterr().out.split("\n")

    # the last read with one bit wrong at the macro bench's own sample time
    index = max(i for i, cycle in enumerate(cycles) if cycle.read)
    when = numpy.abs(table["time"] - sequence.sample_ns(index, sequence.sample_delay_ns("macro")) * 1e-9) < 1e-9
    table["q0"][when] = VDD - table["q0"][when]
    write_table(tmp_path / "macro.txt", table)
    pattern_check.main(["macro"])
    assert "errors = 1" in capsys.readouterr().out.split("\n")


def test_main_refuses_an_unknown_bench(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        pattern_check.main(["power"])
    with pytest.raises(FileNotFoundError):
        pattern_check.main(["macro"])
