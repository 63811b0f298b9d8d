"""DBI encoder RTL against the reference encoder"""

import pathlib
import shutil
import subprocess

import numpy as np
import pytest

import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "kradex_pkg.sv", ROOT / "rtl" / "dbi_enc.sv", ROOT / "tb" / "dbi_enc_tb.sv"]
LANES = 8
UI_PER_WORD = 16


def to_words(byte_bits):
    # Byte bits (n_ui, 8) to 128-bit words, lane d in bits 16d to 16d+15, first UI in the low bit
    words = []
    for start in range(0, byte_bits.shape[0], UI_PER_WORD):
        value = 0
        for ui in range(UI_PER_WORD):
            for lane in range(LANES):
                value |= int(byte_bits[start + ui, lane]) << (UI_PER_WORD * lane + ui)
        words.append(value)
    return words


def from_words(dq_words, dbi_words):
    encoded = np.zeros((UI_PER_WORD * len(dq_words), LANES), dtype=np.uint8)
    dbi = np.zeros(UI_PER_WORD * len(dq_words), dtype=np.uint8)
    for index, (dq, flags) in enumerate(zip(dq_words, dbi_words)):
        for ui in range(UI_PER_WORD):
            dbi[UI_PER_WORD * index + ui] = (flags >> ui) & 1
            for lane in range(LANES):
                encoded[UI_PER_WORD * index + ui, lane] = (dq >> (UI_PER_WORD * lane + ui)) & 1
    return encoded, dbi


def bytes_to_bits(values):
    return np.array([[(value >> lane) & 1 for lane in range(LANES)] for value in values], dtype=np.uint8)


def run_rtl(tmp_path, byte_bits):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    words = to_words(byte_bits)
    (tmp_path / "in.hex").write_text("".join(f"{word:032x}\n" for word in words))
    build = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "dbi.vvp")] + [str(s) for s in SOURCES],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "dbi.vvp"), f"+in={tmp_path / 'in.hex'}",
                          f"+out={tmp_path / 'out.hex'}", f"+words={len(words)}"],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    lines = (tmp_path / "out.hex").read_text().split()
    assert len(lines) == 2 * len(words), "the testbench wrote the wrong number of words"
    dq_words = [int(text, 16) for text in lines[0::2]]
    dbi_words = [int(text, 16) for text in lines[1::2]]
    return from_words(dq_words, dbi_words)


def test_random_bytes_match_reference(tmp_path):
    rng = np.random.default_rng(20240611)
    byte_bits = rng.integers(0, 2, size=(UI_PER_WORD * 256, LANES), dtype=np.uint8)
    encoded, dbi = run_rtl(tmp_path, byte_bits)
    expected, expected_dbi = measure.dbi_ac_encode(byte_bits)
    print(f"{int(dbi.sum())} of {dbi.size} UI inverted")
    assert np.array_equal(dbi, expected_dbi)
    assert np.array_equal(encoded, expected)


def test_four_and_four_bytes_never_invert(tmp_path):
    byte_bits = bytes_to_bits([0x00, 0x0F, 0xFF, 0xF0] * (UI_PER_WORD * 8 // 4))
    encoded, dbi = run_rtl(tmp_path, byte_bits)
    expected, expected_dbi = measure.dbi_ac_encode(byte_bits)
    assert np.array_equal(dbi, expected_dbi)
    assert np.array_equal(encoded, expected)
    assert dbi.sum() == 0


def test_five_toggles_invert_and_four_do_not(tmp_path):
    # UI 1 toggles five lines against zero and UI 3 four lines against UI 2
    values = [0x00, 0x1F, 0x1F, 0x0F ^ 0x1F] + [0x00] * 12
    encoded, dbi = run_rtl(tmp_path, bytes_to_bits(values))
    expected, expected_dbi = measure.dbi_ac_encode(bytes_to_bits(values))
    assert dbi[1] == 1 and dbi[3] == 0
    assert np.array_equal(dbi, expected_dbi)
    assert np.array_equal(encoded, expected)


def test_decoded_stream_restores_data(tmp_path):
    rng = np.random.default_rng(7)
    byte_bits = rng.integers(0, 2, size=(UI_PER_WORD * 32, LANES), dtype=np.uint8)
    encoded, dbi = run_rtl(tmp_path, byte_bits)
    assert np.array_equal(measure.dbi_ac_decode(encoded, dbi), byte_bits)


def test_garbled_output_is_caught(tmp_path):
    rng = np.random.default_rng(11)
    byte_bits = rng.integers(0, 2, size=(UI_PER_WORD * 16, LANES), dtype=np.uint8)
    encoded, dbi = run_rtl(tmp_path, byte_bits)
    expected, expected_dbi = measure.dbi_ac_encode(byte_bits)
    dbi[5] ^= 1
    assert not np.array_equal(dbi, expected_dbi)
