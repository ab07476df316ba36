import re

from tests import decks

CASES = decks.CASES
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)

# Files that a tone bench's post script must refuse, with a word of its message
BAD_FILES = [
    ("twotone_empty.dat", "empty"),
    ("twotone_header_only.dat", "no data rows"),
    ("twotone_garbled.dat", "not numeric"),
    ("twotone_short_row.dat", "fields"),
    ("twotone_nan.dat", "NaN"),
    ("linearity_no_rfout.dat", "has no column rfout"),
]


def assert_fails(result, message):
    assert result.returncode != 0
    assert message in result.stderr
    assert "Traceback" not in result.stderr
    assert not FIGURE.findall(result.stdout)


def missing_file(bench, folder):
    assert_fails(decks.post(bench, folder), "missing")


def current_folder(bench, folder, write_good, signoff_dir):
    """The post script run in a folder with a good waveform, and SIGNOFF_DIR unset (None) or empty."""
    write_good(folder / f"{bench}.dat")
    assert_fails(decks.post(bench, signoff_dir, cwd=folder), "SIGNOFF_DIR")


def bad_file(bench, folder, case, message):
    (folder / f"{bench}.dat").write_bytes((CASES / case).read_bytes())
    assert_fails(decks.post(bench, folder), message)


def failed_run(bench, folder, write_good):
    """A good waveform, then the deck on a stand-in that fails: the post script must find no data."""
    write_good(folder / f"{bench}.dat")
    assert decks.post(bench, folder).returncode == 0
    result = decks.post_after_failed_run(bench, folder, lambda: decks.post(bench, folder))
    assert_fails(result, "missing")
