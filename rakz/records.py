"""Records of runs made outside CI: the small CSV files in docs/records/.

A record's first lines are '#' comments, each '# key: value'; four keys are
required: command (what made it), date, source (model, schematic or extracted,
first word) and corner. Other comment lines are kept as notes. Then one CSV
header line and at least one row, every row with as many fields as the header.

    write(path, meta, columns, rows, notes)   meta: [(key, value)] in order
    read(path) -> Record                      raises RecordError on a garbled file
    netlist_source(out)                       what a signoff run folder simulated

Standard library only.
"""

import csv
import io
from dataclasses import dataclass, field
from pathlib import Path

REQUIRED = ("command", "date", "source", "corner")
SOURCES = ("model", "schematic", "extracted")


class RecordError(Exception):
    """A record or run folder that cannot be read as one."""


@dataclass
class Record:
    path: Path
    meta: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)
    columns: list = field(default_factory=list)
    rows: list = field(default_factory=list)     # [{column: text}]

    @property
    def source(self):
        """model, schematic or extracted: the first word of the source line."""
        return self.meta["source"].split()[0].strip(",;:").lower()

    def floats(self, column):
        """The column's values as floats, empty fields left out; raise
        RecordError on a field that is not a number."""
        if column not in self.columns:
            raise RecordError(f"{self.path}: no column {column!r}")
        out = []
        for i, r in enumerate(self.rows):
            v = r[column].strip()
            if not v:
                continue
            try:
                out.append(float(v))
            except ValueError:
                raise RecordError(f"{self.path}: row {i + 1}: {column} = {v!r} is not a number") from None
        return out


def _check_meta(path, meta):
    missing = [k for k in REQUIRED if not meta.get(k, "").strip()]
    if missing:
        raise RecordError(f"{path}: no '# {missing[0]}: ...' line in its header "
                          f"(a record names {', '.join(REQUIRED)})")
    first = meta["source"].split()[0].strip(",;:").lower()
    if first not in SOURCES:
        raise RecordError(f"{path}: source {meta['source']!r} does not start with "
                          f"{', '.join(SOURCES)}")


def write(path, meta, columns, rows, notes=()):
    """Write a record: the header comments (meta, then notes), the column line and
    the rows (sequences in the columns' order; None is written as an empty field)."""
    meta = list(meta)
    _check_meta(path, dict(meta))
    buf = io.StringIO()
    for k, v in meta:
        buf.write(f"# {k}: {v}\n")
    for n in notes:
        buf.write(f"# {n}\n")
    w = csv.writer(buf, lineterminator="\n")
    w.writerow(columns)
    for r in rows:
        if len(r) != len(columns):
            raise RecordError(f"{path}: a row of {len(r)} fields for {len(columns)} columns")
        w.writerow(["" if x is None else x for x in r])
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(buf.getvalue())


def read(path):
    """Read a record; raise RecordError naming the file on anything garbled."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise RecordError(f"{path}: cannot read: {e}") from None
    lines = text.splitlines()
    rec = Record(path)
    i = 0
    while i < len(lines) and lines[i].startswith("#"):
        body = lines[i][1:].strip()
        key, sep, value = body.partition(":")
        k = key.strip().lower()
        if sep and k in REQUIRED:
            if k in rec.meta:
                raise RecordError(f"{path}: '# {k}:' given twice")
            rec.meta[k] = value.strip()
        elif body:
            rec.notes.append(body)
        i += 1
    _check_meta(path, rec.meta)
    table = [r for r in csv.reader(lines[i:]) if r]
    if not table:
        raise RecordError(f"{path}: no column line after the header comments")
    rec.columns = [c.strip() for c in table[0]]
    if len(set(rec.columns)) != len(rec.columns) or not all(rec.columns):
        raise RecordError(f"{path}: column names empty or repeated: {rec.columns}")
    for n, r in enumerate(table[1:], start=1):
        if len(r) != len(rec.columns):
            raise RecordError(f"{path}: row {n}: {len(r)} fields, the header has {len(rec.columns)}")
        rec.rows.append(dict(zip(rec.columns, r)))
    if not rec.rows:
        raise RecordError(f"{path}: no row")
    return rec


def netlist_source(out):
    """What a `signoff sim` or `signoff run` folder simulated, from its netlists/
    folder: signoff writes a cell simulated from its schematic as
    CELL.schematic.spice and a cell simulated from its layout's extraction as
    CELL.spice. Returns (source, extracted cells, schematic cells), source being
    'extracted' when any cell is extracted, else 'schematic'. Raises RecordError
    when the folder is missing or empty."""
    d = Path(out) / "netlists"
    files = sorted(d.glob("*.spice")) if d.is_dir() else []
    if not files:
        raise RecordError(f"{d}: no netlist, so the run's source cannot be named")
    sch = [f.name[: -len(".schematic.spice")] for f in files if f.name.endswith(".schematic.spice")]
    ext = [f.name[: -len(".spice")] for f in files if not f.name.endswith(".schematic.spice")]
    return ("extracted" if ext else "schematic"), ext, sch


def describe_source(out):
    """One line for a record's source: 'extracted (rkz_core extracted; ... schematic;
    OUT/netlists)'."""
    src, ext, sch = netlist_source(out)
    parts = []
    if ext:
        parts.append(f"{', '.join(ext)} extracted")
    if sch:
        parts.append(f"{', '.join(sch)} schematic")
    return f"{src} ({'; '.join(parts)}; from {Path(out) / 'netlists'})"
