import csv
import math
import re
from pathlib import Path

import pytest

from thule_biquad import law
from thule_biquad.law import ANCHOR_GM, LawError, choose_words, main, read_candidates, write_law

ROOT = Path(__file__).parent.parent
RATIO = 1.052


def target(code, anchor_gm=ANCHOR_GM):
    return anchor_gm * RATIO ** (code - 54)


def synthetic(errors=None, distractors=(0.97, 1.03)):
    """Exact targets at every code, words 3 % either side, and chosen errors in %."""
    errors = errors or {}
    candidates = []
    index = 0
    for code in range(64):
        for factor in (1 + errors.get(code, 0) / 100,) + tuple(distractors):
            candidates.append((128 + index % 128, index // 128, target(code) * factor))
            index += 1
    return candidates


def test_exact_law():
    candidates = synthetic()
    words, worst = choose_words(candidates)
    assert [gm for _, _, gm in words] == [target(code) for code in range(64)]
    assert words[0][:2] == candidates[0][:2]
    assert words[63][:2] == candidates[63 * 3][:2]
    assert worst == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("errors", [{20: 0.4, 40: -0.6}, {20: -0.6, 40: 0.4}, {20: 0.6, 40: -0.4}])
def test_worst_law_error(errors):
    words, worst = choose_words(synthetic(errors))
    assert worst == pytest.approx(0.6)
    assert words[20][2] == pytest.approx(target(20) * (1 + errors[20] / 100))


def test_anchor_gm():
    candidates = synthetic()
    shifted = [(man, exp, gm * 2) for man, exp, gm in candidates]
    words, worst = choose_words(shifted, anchor_gm=2 * ANCHOR_GM)
    assert words[54][2] == pytest.approx(2 * ANCHOR_GM)
    assert worst == pytest.approx(0, abs=1e-9)


def test_tie_goes_to_lower_gm():
    candidates = [word for word in synthetic() if not math.isclose(word[2], target(30))]
    above, below = target(30) * math.sqrt(1.01), target(30) / math.sqrt(1.01)
    for order in ((above, below), (below, above)):
        extra = [(200, 7, order[0]), (201, 7, order[1])]
        words, _ = choose_words(candidates + extra)
        assert words[30][2] == pytest.approx(below)


def test_span():
    candidates = [word for word in synthetic(distractors=()) if word[2] < target(63) * 0.999]
    with pytest.raises(LawError, match="half a step"):
        choose_words(candidates)
    reach = candidates + [(255, 7, target(63) * 0.98)]
    words, worst = choose_words(reach)
    assert worst == pytest.approx(2.0, rel=1e-6)


def test_law_must_rise():
    candidates = [word for word in synthetic(distractors=()) if word[2] != target(31)]
    candidates = [word for word in candidates if word[2] != target(32)]
    with pytest.raises(LawError, match="does not rise"):
        choose_words(candidates)


@pytest.mark.parametrize("bad, message", [
    ((127, 0, 1e-5), "man"),
    ((256, 0, 1e-5), "man"),
    ((200, 8, 1e-5), "exp"),
    ((200, -1, 1e-5), "exp"),
    ((200, 1, float("nan")), "gm"),
    ((200, 1, 0.0), "gm"),
    ((200.0, 1, 1e-5), "man"),
    ((200, 1), "expected"),
])
def test_garbled_candidates(bad, message):
    with pytest.raises(LawError, match=message):
        choose_words(synthetic() + [bad])


def test_duplicate_word():
    candidates = synthetic()
    with pytest.raises(LawError, match="twice"):
        choose_words(candidates + [candidates[5][:2] + (1e-5,)])


def test_read_candidates(tmp_path):
    path = tmp_path / "candidates.csv"
    path.write_text("# from a bench\nman,exp,gm\n128,0,1e-6\n255,7,2e-4\n")
    assert read_candidates(path) == [(128, 0, 1e-6), (255, 7, 2e-4)]
    path.write_text("man,exp,gm\n128,0,abc\n")
    with pytest.raises(LawError, match="not numbers"):
        read_candidates(path)
    path.write_text("man,gm\n128,1e-6\n")
    with pytest.raises(LawError, match="header"):
        read_candidates(path)
    path.write_text("")
    with pytest.raises(LawError, match="empty"):
        read_candidates(path)
    with pytest.raises(LawError, match="no such"):
        read_candidates(tmp_path / "absent.csv")


# generated files

def read_law_csv(path):
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    return [(int(row["code"]), int(row["man"]), int(row["exp"]), float(row["gm"])) for row in csv.DictReader(lines)]


def read_law_svh(path):
    found = re.findall(r"6'd(\d+): fine_law = \{8'd(\d+), 3'd(\d+)\};", path.read_text())
    return [tuple(int(value) for value in entry) for entry in found]


def read_law_inc(path):
    found = re.findall(r"^\.param man_c(\d+) = (\d+) expo_c(\d+) = (\d+)$", path.read_text(), re.M)
    assert all(code == again for code, _, again, _ in found)
    return [(int(code), int(man), int(exp)) for code, man, _, exp in found]


def test_write_law(tmp_path):
    words, _ = choose_words(synthetic())
    paths = [tmp_path / "law.csv", tmp_path / "law.svh", tmp_path / "law.inc"]
    write_law(words, *paths, "a synthetic set", command="python3 -m thule_biquad.law x.csv")
    for path, comment in zip(paths, ("#", "//", "*")):
        first = path.read_text().splitlines()[0]
        assert first.startswith(f"{comment} Generated by `python3 -m thule_biquad.law x.csv`")
        assert "Do not edit" in first
    expected = [(code, man, exp) for code, (man, exp, _) in enumerate(words)]
    assert [row[:3] for row in read_law_csv(paths[0])] == expected
    assert read_law_svh(paths[1]) == expected
    assert read_law_inc(paths[2]) == expected

    write_law(words, *paths, "a synthetic set", provisional=True)
    assert all(path.read_text().split("\n")[0].split()[1] == "Provisional" for path in paths)
    with pytest.raises(LawError, match="64"):
        write_law(words[:63], *paths, "a synthetic set")


def test_command(tmp_path, capsys):
    candidates = tmp_path / "candidates.csv"
    candidates.write_text("man,exp,gm\n" + "".join(f"{man},{exp},{gm!r}\n" for man, exp, gm in synthetic({7: 0.25})))
    outputs = ["--csv", str(tmp_path / "law.csv"), "--svh", str(tmp_path / "law.svh"), "--inc", str(tmp_path / "law.inc")]
    assert main([str(candidates), "--source", "a test"] + outputs) == 0
    assert capsys.readouterr().out == "law_error_pct = 0.2500\n"
    candidates.write_text("man,exp,gm\n128,0,1e-6\n")
    assert main([str(candidates), "--source", "a test"] + outputs) == 1
    assert "half a step" in capsys.readouterr().err


def test_committed_law_files_agree():
    rows = read_law_csv(ROOT / "rtl" / "fine_law.csv")
    assert [row[0] for row in rows] == list(range(64))
    assert all(later[3] > earlier[3] for earlier, later in zip(rows, rows[1:]))
    expected = [row[:3] for row in rows]
    assert read_law_svh(ROOT / "rtl" / "fine_law.svh") == expected
    assert read_law_inc(ROOT / "rtl" / "fine_law.inc") == expected
    for name in ("fine_law.csv", "fine_law.svh", "fine_law.inc"):
        first = (ROOT / "rtl" / name).read_text().splitlines()[0]
        assert "Generated by `make law`" in first and "Provisional" not in first


# fraction

@pytest.mark.parametrize("man, exp, fraction, expected", [
    (200, 3, 0, (200, 3, False)),
    (168, 0, -16, (158, 0, False)),
    (168, 0, 15, (178, 0, False)),
    (252, 0, 15, (133, 1, False)),
    (135, 1, -16, (253, 0, False)),
    (128, 0, -16, (120, 0, False)),
    (210, 7, 15, (222, 7, False)),
    (255, 7, 15, (255, 7, True)),
    (241, 7, 15, (255, 7, False)),
    (242, 7, 15, (255, 7, True)),
    (128, 1, -1, (128, 1, False)),
])
def test_scaled_word_known_answers(man, exp, fraction, expected):
    assert law.scaled_word(man, exp, fraction) == expected


def test_scaled_word_sign_and_size():
    up = law.word_value(*law.scaled_word(200, 4, 10)[:2])
    down = law.word_value(*law.scaled_word(200, 4, -10)[:2])
    assert up / law.word_value(200, 4) == pytest.approx(1 + 10 / 256, abs=0.003)
    assert down / law.word_value(200, 4) == pytest.approx(1 - 10 / 256, abs=0.003)


def test_scaled_word_rises_with_fraction():
    for man, exp in ((128, 1), (200, 0), (255, 3), (250, 7)):
        values = [law.word_value(*law.scaled_word(man, exp, f)[:2]) for f in range(-16, 16)]
        assert values == sorted(values)


@pytest.mark.parametrize("arguments", [(200, 3, 16), (200, 3, -17), (256, 0, 0), (200, 8, 0),
                                       (200, 3, 1.0), (200, 3, True), ("200", 3, 0)])
def test_scaled_word_refuses_garbled_input(arguments):
    with pytest.raises(law.LawError):
        law.scaled_word(*arguments)
