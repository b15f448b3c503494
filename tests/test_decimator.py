import random
import re
import subprocess
from pathlib import Path

import pytest

from ardelt import conversion

ROOT = Path(__file__).resolve().parent.parent
CONVERSION, OFFSET, GAIN, RESET = range(4)
FRAME_LINE = re.compile(r"^frame (\d+) kind (\d) ready (\d) code (-?\d+) gain_ok (\d) gain (\d+)$")


def run_bench(tmp_path, bench, arguments=()):
    binary = tmp_path / "bench.vvp"
    sources = [ROOT / "rtl/ardelt_decim.sv", ROOT / "tests/cases" / bench]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)], check=True)
    result = subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True, check=True)
    return result.stdout


# FRAMES OF CHOSEN COUNTS

def frame_bits(q):
    """Decisions whose counter cascade gives q, each taken where its weight still fits."""
    remaining = q + conversion.MIDSCALE
    bits = []
    for k in range(conversion.CYCLES):
        weight = conversion.CYCLES + 1 - k
        take = remaining >= weight and remaining - weight != 1
        bits.append(int(take))
        remaining -= weight * take
    if remaining:
        raise ValueError(f"no frame gives q = {q}")
    return bits


def frame_word(kind, q=None):
    bits = frame_bits(q) if q is not None else [0] * conversion.CYCLES
    value = kind
    for bit in bits:
        value = (value << 1) | bit
    return f"{value:033x}"


def run_frames(tmp_path, frames):
    listing = tmp_path / "frames.hex"
    listing.write_text("".join(frame_word(*frame) + "\n" for frame in frames))
    text = run_bench(tmp_path, "decimator_frames.sv", [f"+frames={listing}", f"+count={len(frames)}"])
    rows = {}
    divisions = []
    for line in text.splitlines():
        match = FRAME_LINE.match(line)
        if match:
            index, kind, ready, code, gain_ok, k = map(int, match.groups())
            rows[index] = {"kind": kind, "ready": ready, "code": code, "gain_ok": gain_ok, "gain": k}
        elif line.startswith("divided "):
            divisions.append(int(line.split()[1]))
    return rows, divisions


def power_up(q_cal, q_gain, first, later):
    return ([(RESET,), (OFFSET, q_cal), (CONVERSION, first), (GAIN, q_gain)]
            + [(CONVERSION, q) for q in later])


def test_all_ones_frame(tmp_path):
    assert frame_bits(conversion.MIDSCALE) == [1] * conversion.CYCLES
    rows, _ = run_frames(tmp_path, [(CONVERSION, conversion.MIDSCALE)])
    assert (rows[0]["ready"], rows[0]["code"]) == (1, 4192)


def test_frame_bits_reach_every_count():
    for q in [-conversion.MIDSCALE, -conversion.MIDSCALE + 2, 0, 2048, conversion.MIDSCALE - 2,
              conversion.MIDSCALE]:
        assert conversion.raw_count(frame_bits(q)) == q + conversion.MIDSCALE
    with pytest.raises(ValueError):
        frame_bits(-conversion.MIDSCALE + 1)


CASES = [
    # q_cal, q_gain - q_cal
    (-37, 1919), (-37, 1920), (25, 2048), (25, 2176), (25, 2177),
    (0, 1921), (3, 2047), (0, 0), (40, -2048), (-4000, 4100), (12, 1),
]


def test_rtl_and_python_agree_bit_for_bit(tmp_path):
    generator = random.Random(7)
    frames = []
    expected = []
    for q_cal, difference in CASES:
        later = [conversion.MIDSCALE, -conversion.MIDSCALE, q_cal, q_cal + 1, q_cal - 1]
        later += [generator.randrange(-3400, 3400) for _ in range(4)]
        first = generator.randrange(-3400, 3400)
        frames += power_up(q_cal, q_cal + difference, first, later)
        k = conversion.gain_word(difference)[0]
        ok = int(conversion.gain_accepted(difference))
        expected += [None, None, (first - q_cal, 0, 65536), None]
        expected += [(conversion.gain_corrected(q, q_cal, k), ok, k) for q in later]
    rows, divisions = run_frames(tmp_path, frames)
    assert len(rows) == len(frames) - sum(1 for frame in frames if frame[0] == RESET)
    for index, want in enumerate(expected):
        if want is None:
            if frames[index][0] != RESET:
                assert rows[index]["ready"] == 0, f"READY after frame {index} of kind {frames[index][0]}"
            continue
        row = rows[index]
        assert row["ready"] == 1
        assert (row["code"], row["gain_ok"], row["gain"]) == want, f"frame {index}"
    assert divisions == [18 if conversion.gain_accepted(difference) else 0 for q_cal, difference in CASES]


def test_window_edges_in_the_rtl(tmp_path):
    frames = power_up(-37, -37 + 1919, 0, [2000]) + power_up(-37, -37 + 1920, 0, [2000])
    frames += power_up(25, 25 + 2176, 0, [2000]) + power_up(25, 25 + 2177, 0, [2000])
    rows, _ = run_frames(tmp_path, frames)
    last = [rows[index] for index in (4, 9, 14, 19)]
    assert [row["gain_ok"] for row in last] == [0, 1, 1, 0]
    assert [row["gain"] for row in last] == [65536, 69905, 61681, 65536]
    assert [row["code"] for row in last] == [2037, 2173, 1859, 1975]


def test_divider_over_the_whole_window(tmp_path):
    differences = range(conversion.GAIN_TARGET - conversion.GAIN_WINDOW - 1, conversion.GAIN_TARGET + conversion.GAIN_WINDOW + 2)
    frames = []
    for difference in differences:
        frames += power_up(-61, -61 + difference, 0, [conversion.MIDSCALE, -conversion.MIDSCALE])
    rows, divisions = run_frames(tmp_path, frames)
    words = [rows[6 * index + 4]["gain"] for index in range(len(differences))]
    highest = [rows[6 * index + 4]["code"] for index in range(len(differences))]
    lowest = [rows[6 * index + 5]["code"] for index in range(len(differences))]
    assert words == [conversion.gain_word(difference)[0] for difference in differences]
    assert highest == [conversion.gain_corrected(conversion.MIDSCALE, -61, word) for word in words]
    assert lowest == [conversion.gain_corrected(-conversion.MIDSCALE, -61, word) for word in words]
    assert words[0] == words[-1] == 65536
    # 65536 stands for 1919, 2048 and 2177
    assert len(set(words)) == len(differences) - 2
