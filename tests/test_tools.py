# ----------------------------------------------------------------------------
# test_tools.py : needs marker on absent tools and kit files
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from tools import KIT_FILES, require

CONFTEST = Path(__file__).with_name("conftest.py")


# ----------------------------------------------------------------------------
# Tools on PATH
# ----------------------------------------------------------------------------

def test_absent_tool_fails():
    with pytest.raises(pytest.fail.Exception, match="missing: nokit-sim"):
        require("nokit-sim")


def test_present_tool_passes():
    require("sh")


def test_every_absent_name_is_listed(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(pytest.fail.Exception) as failure:
        require("sh", "nokit-sim", "kit")
    assert str(failure.value).startswith("missing: nokit-sim, kit (")


# ----------------------------------------------------------------------------
# Kit files under PDK_ROOT
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", list(KIT_FILES))
def test_absent_kit_file_fails(tmp_path, monkeypatch, name):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match=f"missing: {name} \\("):
        require(name)


def test_present_kit_files_pass(tmp_path, monkeypatch):
    for name in ("kit", "combined"):
        path = tmp_path / KIT_FILES[name][0]
        path.parent.mkdir(parents=True)
        path.write_text("* stand-in\n")
    (tmp_path / KIT_FILES["cards"][0]).mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    require(*KIT_FILES)


def test_file_in_place_of_the_card_folder_fails(tmp_path, monkeypatch):
    path = tmp_path / KIT_FILES["cards"][0]
    path.parent.mkdir(parents=True)
    path.write_text("* stand-in\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="missing: cards"):
        require("cards")


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(pytest.fail.Exception, match="missing: PDK_ROOT$"):
        require("kit", "combined")


# ----------------------------------------------------------------------------
# Marker in a pytest run
# ----------------------------------------------------------------------------

# pytest counts a failure raised during setup as an error, never as a skip.
def test_marker_fails_instead_of_skipping(pytester):
    pytester.makeconftest(CONFTEST.read_text())
    pytester.makeini("[pytest]\nmarkers =\n    needs: tools and kit files\n")
    pytester.makepyfile("""
        import pytest

        @pytest.mark.needs("nokit-sim")
        def test_absent():
            pass

        @pytest.mark.needs("sh")
        def test_present():
            pass
    """)
    result = pytester.runpytest("-p", "no:cacheprovider")
    result.assert_outcomes(passed=1, failed=0, skipped=0, errors=1)
    result.stdout.fnmatch_lines(["*ERROR at setup of test_absent*", "missing: nokit-sim"])
