from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# the follower's ports in spice/lesvia_sf.sp and the nets that benches/block_bias.sp gives them
PORTS = {"vo": "vo", "out": "out", "vbp": "ibias", "vdd": "vdd", "vss": "0"}


def devices(path, names):
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0] in names:
            found[words[0]] = words
    return found


def test_block_bias_copies_the_follower_exactly():
    block = devices(ROOT / "spice" / "lesvia_sf.sp", {"xmsrc1", "xmsrc2", "xmfol"})
    copy = devices(ROOT / "benches" / "block_bias.sp", set(block))
    assert sorted(copy) == sorted(block) == ["xmfol", "xmsrc1", "xmsrc2"]
    for name, words in block.items():
        mapped = [PORTS.get(word, word) for word in words[1:5]]
        assert copy[name][1:5] == mapped
        assert copy[name][5:] == words[5:]
