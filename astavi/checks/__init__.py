"""Own checks of the drawn cells"""
import json
from pathlib import Path


class CheckError(Exception):
    """The check can't run on these inputs"""


class DocumentError(Exception):
    pass


def read_list(path, key, cell):
    """The list under key of a cell's wire table (CELL.wires.json), or raise CheckError"""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such wire table")
    try:
        table = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: not readable JSON ({error})") from None
    if not isinstance(table, dict) or not isinstance(table.get(key), list):
        raise CheckError(f"{path}: no list of {key}")
    if table.get("cell") != cell:
        raise CheckError(f"{path}: the table is of cell {table.get('cell')!r}, not {cell}")
    if not table[key]:
        raise CheckError(f"{path}: the list of {key} is empty")
    return table[key]


def into(path, text, begin, end):
    """Put text, less its title, between the lines begin and end of a document, or raise DocumentError"""
    path = Path(path)
    if not path.is_file():
        raise DocumentError(f"{path}: no such document")
    lines = path.read_text().splitlines()
    if lines.count(begin) != 1 or lines.count(end) != 1 or lines.index(begin) > lines.index(end):
        raise DocumentError(f"{path} has no single pair of the lines {begin!r} and {end!r}")
    body = [line for line in text.splitlines() if not line.startswith("# ")]
    while body and not body[0].strip():
        body.pop(0)
    kept = lines[:lines.index(begin) + 1] + [""] + body + [""] + lines[lines.index(end):]
    path.write_text("\n".join(kept) + "\n")
