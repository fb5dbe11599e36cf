# The sign-off configuration and benches follow the sweep

import re
import tomllib
from pathlib import Path

from rapt.sweep import CAP_ARRAYS, CASCODES, MIRRORS, PAIRS, PUSH_PULLS, STACKS, SWEEP

ROOT = Path(__file__).resolve().parent.parent


def test_config_lists_the_sweep():
    config = tomllib.loads((ROOT / "signoff/primitives.toml").read_text())
    assert config["library"]["cells"] == [p.name for p in SWEEP]


def test_each_bench_instantiates_its_primitives():
    benches = (("mirror", MIRRORS), ("pair", PAIRS), ("cascode", STACKS + CASCODES),
               ("push_pull", PUSH_PULLS), ("cap_array", CAP_ARRAYS))
    for bench, primitives in benches:
        text = (ROOT / f"benches/{bench}.sp").read_text()
        used = re.findall(r"^X\S+ .* (\S+)$", text, re.M)
        print(f"bench {bench}: {len(used)} instances")
        assert sorted(used) == sorted(p.name for p in primitives)


def test_mirror_bench_prints_every_output():
    text = (ROOT / "benches/mirror.sp").read_text()
    outputs = sum(len(m.ratios) - 1 for m in MIRRORS)
    assert len(re.findall(r'^echo "ratio_err_pct = ', text, re.M)) == outputs


def test_committed_views_cover_the_sweep():
    for kind in ("spice", "lef"):
        names = sorted(p.stem for p in (ROOT / "views" / kind).glob(f"*.{kind}"))
        assert names == sorted(p.name for p in SWEEP)


def test_sweep_holds_every_primitive_of_the_op_amp():
    from rapt.blocks.opamp_ab import OpampAB

    placed = OpampAB().primitives()
    print(f"{len(placed)} primitives placed by opamp_ab")
    missing = [p.name for p in placed if p not in SWEEP]
    assert missing == []
