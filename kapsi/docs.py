# ----------------------------------------------------------------------------
# docs.py   generated sections of the project's documents
# ----------------------------------------------------------------------------
from pathlib import Path


def write_section(target, begin, end, lines, error=ValueError):
    """Replace what stands between the markers `begin` and `end` of `target` with `lines`,
    which hold the markers themselves. Each marker must stand exactly once, begin first."""
    target = Path(target)
    if not target.is_file():
        raise error(f"{target}: no such document")
    text = target.read_text()
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise error(f"{target}: needs exactly one begin and one end marker, in order")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    target.write_text(head + "\n".join(lines) + tail)
