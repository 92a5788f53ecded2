import pytest

from icefall import bench
from icefall.post import PostError


def test_every_command_deck_leaves_the_operating_point_to_the_runner():
    for name in ("response", "psrr", "noise", "stability", "capacitance"):
        title, body = bench.deck_parts(name)
        assert title.startswith("icefall-step")
        assert ".control" in body


def test_a_deck_with_its_own_operating_point_method_fails(tmp_path, monkeypatch):
    (tmp_path / "own.sp").write_text("title\n.control\noptran 0 0 0 10u 20m 0\nac dec 10 1 10\n.endc\n")
    monkeypatch.setattr(bench, "BENCHES", tmp_path)
    with pytest.raises(PostError, match="sets its own operating point method"):
        bench.deck_parts("own")


def test_a_missing_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "BENCHES", tmp_path)
    with pytest.raises(PostError, match="file missing"):
        bench.deck_parts("absent")


def test_usage_needs_one_bench(capsys):
    assert bench.main([]) == 2
    assert bench.main(["response", "vin_peak=0"]) == 2
    assert "usage" in capsys.readouterr().err
