# ------------------------------------------------------------------------------
# test_cascode.py    broken memory, tone phasors and loop gain of the cascode
# ------------------------------------------------------------------------------
import math

import numpy
import pytest

from sicell import cascode

MEMORY = """
.subckt si_memory vdd vss in d s g ph phb phe pheb vbp vcp vrj vbn wn=0.15u wp=0.39u
XM x g vss vss sg13_lv_nmos w=1u l=0.13u
XC d r x vss sg13_lv_nmos w=16u l=0.3u ng=2
XA r x vss vss sg13_lv_nmos w=6u l=3u
XCR r vss cap_cmim w=5u l=5u
.ends si_memory
"""


def test_break_cuts_only_the_cascode_gate():
    text = cascode.broken_memory(MEMORY)
    lines = text.splitlines()
    assert lines[0] == (".subckt si_memory_broken vdd vss in d s g ph phb phe pheb vbp vcp vrj vbn r r_break "
                        "wn=0.15u wp=0.39u")
    assert "XC d r_break x vss sg13_lv_nmos w=16u l=0.3u ng=2" in lines
    assert "XA r x vss vss sg13_lv_nmos w=6u l=3u" in lines
    assert "XCR r vss cap_cmim w=5u l=5u" in lines
    assert lines[-1] == ".ends si_memory_broken"


@pytest.mark.parametrize("text", [
    MEMORY.replace("XC d r x", "XC d q x"),
    MEMORY.replace("XC d r x", "XK d r x"),
    MEMORY + MEMORY,
    MEMORY.replace(".ends si_memory", ""),
    MEMORY.replace("XA r x", "XA q x"),
    "",
])
def test_break_refuses_a_memory_it_cannot_cut(text):
    with pytest.raises(ValueError):
        cascode.broken_memory(text)


def tone_record(amplitudes, end, drift=0.0):
    """A record of both memories' tones at the given complex amplitudes, on the bench's grid."""
    time = numpy.arange(0, end + 1e-12, cascode.STEP_NS * 1e-9)
    value = 0.6 + drift * time / end + 0.3 * drift * (time / end) ** 2
    for memory in cascode.MEMORIES:
        for n, amplitude in zip(cascode.TONES[memory], amplitudes[memory]):
            value = value + numpy.real(amplitude * numpy.exp(2j * math.pi * cascode.BASE_HZ * n * time))
    return time, value


def test_phasors_of_both_memories_come_back_apart():
    generator = numpy.random.default_rng(3)
    amplitudes = {memory: 1e-3 * (generator.normal(size=len(cascode.TONES[memory]))
                                  + 1j * generator.normal(size=len(cascode.TONES[memory])))
                  for memory in cascode.MEMORIES}
    end = cascode.WINDOWS[("a", "holding")] * 1e-9
    time, value = tone_record(amplitudes, end, drift=0.05)
    start = end - cascode.WINDOW_NS * 1e-9
    found = cascode.window_phasors(time, value, end)
    for memory in cascode.MEMORIES:
        # phasors are read from the window's start
        expected = amplitudes[memory] * numpy.exp(2j * math.pi * cascode.BASE_HZ
                                                  * numpy.array(cascode.TONES[memory]) * start)
        assert numpy.allclose(found[memory], expected, atol=2e-6)


def test_injected_current_matches_its_own_phasor():
    end = cascode.WINDOWS[("b", "holding")] * 1e-9
    time = numpy.arange(0, end + 1e-12, cascode.STEP_NS * 1e-9)
    for memory in cascode.MEMORIES:
        value = numpy.zeros_like(time)
        for n in cascode.TONES[memory]:
            value += (cascode.INJECT_I * cascode.tone_scale(n)
                      * numpy.sin(2 * math.pi * cascode.BASE_HZ * n * time + cascode.tone_phase(n)))
        found = cascode.window_phasors(time, value, end)[memory]
        assert numpy.allclose(found, cascode.injected_current(memory, end), rtol=1e-4, atol=1e-13)


def test_window_outside_the_record_fails():
    time = numpy.arange(0, 100e-9, 0.02e-9)
    with pytest.raises(ValueError):
        cascode.window_phasors(time, numpy.zeros_like(time), 200e-9)


def test_loop_gains_from_both_groups():
    """Phasors of a loop with known gain at each tone, set on the records that the bench reads."""
    end = cascode.WINDOWS[("a", "sampling")] * 1e-9
    source, load = 20e3 + 1e3j, 5e3 - 30e3j
    tones = {memory: numpy.array(cascode.TONES[memory], dtype=float) for memory in cascode.MEMORIES}
    gains = {memory: 30 / (1 + 1j * tones[memory] / 6) * numpy.exp(-0.02j * tones[memory])
             for memory in cascode.MEMORIES}
    start = end - cascode.WINDOW_NS * 1e-9
    injected = {memory: cascode.injected_current(memory, end) for memory in cascode.MEMORIES}
    records = {"forward": {}, "back": {}, "branch": {}}
    for memory in cascode.MEMORIES:
        gain = gains[memory]
        v_back = 1e-3 / (1 + gain + source / load)
        v_forward = v_back - 1e-3
        v_node = injected[memory] / (1 / load + (1 + gain) / source)
        branch = (1 + gain) * v_node / source
        to_zero = numpy.exp(-2j * math.pi * cascode.BASE_HZ * tones[memory] * start)
        records["forward"][memory] = v_forward * to_zero
        records["back"][memory] = v_back * to_zero
        records["branch"][memory] = branch * to_zero
    columns = {}
    voltage, current = cascode.group_name(10, "voltage"), cascode.group_name(10, "current")
    for memory in cascode.MEMORIES:
        other = "b" if memory == "a" else "a"
        for kind, name in (("forward", f"v(r{memory}{voltage})"), ("back", f"v(r{memory}b{voltage})"),
                           ("branch", f"i(V{memory.upper()}{current})")):
            # the other memory's tones ride on each record too
            amplitudes = {memory: records[kind][memory], other: 0.3 * records[kind][other]}
            time, columns[name] = tone_record(amplitudes, end)
    columns["time"] = time
    for memory in cascode.MEMORIES:
        expected = gains[memory] * load / (source + load)
        found = cascode.loop_gains(columns, 10, end, memory)
        assert numpy.allclose(found, expected, rtol=1e-3)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "injection.txt"
    path.write_text("0 1 0 2\n1e-9 1 1e-9 x\n")
    with pytest.raises(ValueError):
        cascode.read_record(str(path), ["v(a)", "v(b)"])


def test_short_record_fails(tmp_path):
    path = tmp_path / "injection.txt"
    path.write_text("0 1 0 2\n1e-9 1 1e-9 2\n")
    with pytest.raises(ValueError):
        cascode.read_record(str(path), ["v(a)", "v(b)"])
