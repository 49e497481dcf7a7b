# ==============================================================================
# test_divq.py: deck of the quadrature divider bench
# ==============================================================================

import pytest

from ilmlock import divq, ngspice


def test_deck_holds_one_copy_a_start_with_its_levels():
    body = divq.deck(3.2e9, 10e-9, divq.STARTS, 1.71)
    assert body.count(" ckbuf") == len(divq.STARTS)
    assert body.count(" divq") == len(divq.STARTS)
    assert body.count(" phbuf") == 4 * len(divq.STARTS)
    assert f".tran 1p 1e-08 0 {ngspice.MAX_STEP:.6g}" in body
    assert "v(xdq0.ai)=0 v(xdq0.aib)=1.71 v(xdq0.bq)=0 v(xdq0.bqb)=1.71" in body
    assert "v(xdq5.ai)=1.71 v(xdq5.aib)=1.71 v(xdq5.bq)=1.71 v(xdq5.bqb)=1.71" in body
    assert "set num_threads=1" in body


def test_speed_deck_has_no_initial_levels():
    body = divq.deck(5e9, 10e-9, [None], 1.8)
    assert ".ic" not in body
    assert "sin(0.8 0.6 5e+09 0 0 0)" in body


def test_bench_refuses_to_run_without_a_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(divq.BenchError):
        divq.main()
