"""The block benches and the model's block decks copy devices of the neighbouring blocks by hand, as
drivers and loads. A copy that keeps a block device's name must keep its model and sizes, so that a
resize in cells/ cannot leave a bench judging the old device."""
import re
from pathlib import Path

import pytest

from measure.netlist import KIT_FET, KIT_MIM, logical_lines, tokens

ROOT = Path(__file__).resolve().parents[1]
COPIES = sorted((ROOT / "benches").glob("*.sp")) + sorted((ROOT / "model" / "blocks").glob("*.sp"))

# Stand-ins that keep a block device's name on purpose, with the reason given beside them in the deck
STAND_INS = {
    ("buffer.sp", "xdk_oa"): "one dummy standing for all the kick dummies on oa",
    ("recharge.sp", "xpd_oab"): "a minimum pull-down, weaker than cell A's own, so any lift of oab shows",
}


def kit_devices(path, skip_title):
    """{name: (model, sorted size parameters)} of every kit device instance in a deck."""
    found = {}
    for _, line in logical_lines(Path(path).read_text(), path, skip_title):
        words = tokens(line)
        if not words or words[0][0] != "x":
            continue
        models = [k for k, word in enumerate(words) if KIT_FET.fullmatch(word) or KIT_MIM.fullmatch(word)]
        if not models:
            continue
        model = models[0]
        sizes = tuple(sorted(word for word in words[model + 1:] if "=" in word))
        if not sizes:
            raise ValueError(f"{path}: {words[0]} has no sizes")
        found[words[0]] = (words[model], sizes)
    return found


def block_devices():
    blocks = {}
    for path in sorted((ROOT / "cells").glob("*.spice")):
        for name, device in kit_devices(path, skip_title=False).items():
            blocks.setdefault(name, {})[path.name] = device
    return blocks


def mismatches(copy, blocks):
    """Devices of a copy deck that share a name with a block device but none of its model and sizes."""
    wrong = []
    for name, device in kit_devices(copy, skip_title=True).items():
        if name in blocks and device not in blocks[name].values() and (Path(copy).name, name) not in STAND_INS:
            wrong.append(f"{Path(copy).name} {name} {device} against {blocks[name]}")
    return wrong


def test_copied_devices_match_their_blocks():
    blocks = block_devices()
    assert blocks, "no kit devices found in cells/"
    assert COPIES
    assert [wrong for copy in COPIES for wrong in mismatches(copy, blocks)] == []


def test_stand_ins_are_still_stand_ins():
    # A stand-in that came to match its block again needs no place in the list.
    blocks = block_devices()
    for (deck, name) in STAND_INS:
        copy = next(path for path in COPIES if path.name == deck)
        device = kit_devices(copy, skip_title=True)[name]
        assert device not in blocks[name].values()


def test_a_resized_copy_is_found(tmp_path):
    source = (ROOT / "benches" / "clamp_block.sp").read_text()
    line = next(line for line in source.splitlines() if line.startswith("Xhold_p2 "))
    resized = source.replace(line, re.sub(r"\bw=0\.84\b", "w=0.42", line))
    assert resized != source
    copy = tmp_path / "clamp_block.sp"
    copy.write_text(resized)
    wrong = mismatches(copy, block_devices())
    assert len(wrong) == 1 and "xhold_p2" in wrong[0]


def test_a_copy_without_sizes_fails(tmp_path):
    copy = tmp_path / "bare.sp"
    copy.write_text("title\nXhold_p1 holdn clamp vddl vddl sky130_fd_pr__pfet_g5v0d10v5\n")
    with pytest.raises(ValueError, match="no sizes"):
        mismatches(copy, block_devices())
