import pytest

from quivra import post


def test_figures_are_printed_by_name(tmp_path, monkeypatch, capsys):
    (tmp_path / "record.txt").write_text("3.5\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status = post.main("bench", "record.txt", lambda path, environment: {"value_ns": float(open(path).read())})
    assert status == 0
    assert capsys.readouterr().out == "value_ns = 3.5\n"


@pytest.mark.parametrize("content", [None, "garbled\n"])
def test_missing_or_garbled_record_fails(tmp_path, monkeypatch, capsys, content):
    if content is not None:
        (tmp_path / "record.txt").write_text(content)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status = post.main("bench", "record.txt", lambda path, environment: {"value_ns": float(open(path).read())})
    assert status == 1
    assert capsys.readouterr().out == ""
