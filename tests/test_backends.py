import pytest

from orvote import backends


def test_readme_table_is_current():
    readme = (backends.ROOT / "README.md").read_text()
    assert backends.render(readme, backends.load()) == readme


def test_entry_without_evidence(tmp_path):
    path = tmp_path / "backends.toml"
    path.write_text('[or_probe_x1]\nbackend = "kdb"\nstack_outcome = "drc"\n')
    with pytest.raises(ValueError, match="or_probe_x1 lacks evidence"):
        backends.load(path)


def test_unknown_backend(tmp_path):
    path = tmp_path / "backends.toml"
    path.write_text('[or_probe_x1]\nbackend = "magic"\nstack_outcome = "drc"\nevidence = "none"\n')
    with pytest.raises(ValueError, match="unknown backend"):
        backends.load(path)


def test_readme_without_markers():
    with pytest.raises(ValueError, match="markers"):
        backends.render("# a readme with no table\n", {})
