import math

import pytest

from tidmix import model, model_bench
from tidmix import header as headers


def test_sample_seed_must_be_given(monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    with pytest.raises(headers.HeaderError):
        model_bench.sample_seed()
    monkeypatch.setenv("SIGNOFF_SEED", "x")
    with pytest.raises(headers.HeaderError):
        model_bench.sample_seed()


# the samples of a sign-off run

def test_worst_sample_in_both_orders():
    figures = {seed: 60.0 - 0.37 * seed + 4 * math.sin(seed) for seed in range(1, 31)}
    lowest = min(figures, key=figures.get)
    assert model_bench.worst_sample(figures) == (lowest, figures[lowest])
    assert model_bench.worst_sample(dict(reversed(list(figures.items())))) == (lowest, figures[lowest])
    assert model_bench.worst_sample({3: 41.0, 1: 29.5, 2: 30.0}) == (1, 29.5)
    assert model_bench.worst_sample({1: 30.0, 2: 29.5, 3: 41.0}) == (2, 29.5)


def write_samples(folder, figures):
    for seed, text in figures.items():
        (folder / f"tt_sample_{seed}").mkdir()
        (folder / f"tt_sample_{seed}" / "command.log").write_text(f"seed = {seed}\n{text}\n")


def test_summary_names_the_worst(tmp_path, capsys):
    write_samples(tmp_path, {seed: f"iip2_untrimmed_dbm = {50 + (seed * 7) % 11}" for seed in range(1, 31)})
    model_bench.summary(tmp_path)
    out = capsys.readouterr().out
    assert "worst_seed = 11" in out and "worst_iip2_untrimmed_dbm = 50.000" in out


@pytest.mark.parametrize("broken", ["iip2_untrimmed_dbm = nan", "iip2_untrimmed_dbm = 4x", "", None])
def test_summary_with_a_missing_or_garbled_sample_fails(tmp_path, broken):
    figures = {seed: "iip2_untrimmed_dbm = 55" for seed in range(1, 31)}
    if broken is None:
        del figures[17]
    else:
        figures[17] = broken
    write_samples(tmp_path, figures)
    with pytest.raises((model.ModelError, ValueError)):
        model_bench.summary(tmp_path)


def write_run(run, worst_text, lowest=4):
    samples = run / "spec" / "model"
    samples.mkdir(parents=True)
    write_samples(samples, {seed: f"iip2_untrimmed_dbm = {30.0 if seed == lowest else 45.0 + seed}" for seed in range(1, 31)})
    if worst_text is not None:
        (run / "spec" / "iip2_trim" / "tt").mkdir(parents=True)
        (run / "spec" / "iip2_trim" / "tt" / "command.log").write_text(worst_text)


def test_worst_bench_at_the_model_worst_passes(tmp_path, capsys):
    write_run(tmp_path, "seed = 9\nworst_seed = 4\nworst_iip2_untrimmed_dbm = 33.0\n")
    model_bench.check(tmp_path)
    assert "model_worst_seed = 4" in capsys.readouterr().out


@pytest.mark.parametrize("text", ["worst_seed = 1\n", "worst_seed = 4\nworst_seed = 4\n", "seed = 4\n", None])
def test_worst_bench_elsewhere_or_unread_fails(tmp_path, text):
    write_run(tmp_path, text)
    with pytest.raises(model.ModelError):
        model_bench.check(tmp_path)
