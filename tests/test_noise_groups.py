"""The noise bench's placing of an extracted core's devices into blocks (benches/post_noise.py)."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import post_noise  # noqa: E402

CASE = ROOT / "tests" / "cases" / "noise_core_small.spice"


def test_groups_of_a_small_extracted_core():
    core = post_noise.extracted_core(CASE)
    want = {"x0": "pair", "x1": "pair", "x2": "pair", "x3": "mirror", "x4": "mirror",
            "x5": "divider", "x6": "divider", "x7": "divider", "x9": "well", "x10": "well",
            "x11": "well", "x12": "bias", "x13": "bias", "x14": "trim_dac", "x15": "trim_dac",
            "x16": "trim_dac", "x17": "trim_dac", "x18": "trim_dac", "x19": "trim_dac",
            "x20": "rest"}
    for dev, block in want.items():
        assert core[dev] == block, dev
    # the CAL inverter's pfet: CALB, its drain, reaches only switches' gates, which join nothing
    assert core["x8"] == "rest"


def test_block_of_names_schematic_and_extracted_devices():
    core = post_noise.extracted_core(CASE)
    assert post_noise.block_of("m.xdut.xcore.x3.msky130_fd_pr__nfet_01v8_lvt", core) == "mirror"
    assert post_noise.block_of("xdut.xcore.x6.x0.rbody", core) == "divider"
    assert post_noise.block_of("m.xdut.xlad.xin0.msky130_fd_pr__nfet_01v8", core) == "ladder"
    assert post_noise.block_of("rrh", core) == "outside"
    assert post_noise.block_of("m.xdut.xcore.xbuf.xm1.msky130_fd_pr__pfet_01v8_lvt", None) == "pair"
    with pytest.raises(SystemExit):
        post_noise.block_of("m.xdut.xcore.x99.msky130_fd_pr__nfet_01v8", core)


def test_noise_vector_names():
    assert post_noise.device("onoise_total_r.xdut.xlad.xr0.rbody", "onoise_total") == "xdut.xlad.xr0.rbody"
    assert post_noise.device("onoise_total_rrh", "onoise_total") == "rrh"
    assert post_noise.device("onoise_total_rrh_thermal", "onoise_total") is None
    assert post_noise.device("onoise.m.xdut.xcore.x3.msky130_fd_pr__nfet_01v8_lvt.id", "onoise") is None
    assert post_noise.device("onoise_spectrum", "onoise") is None
    assert post_noise.device("onoise_total", "onoise_total") is None
