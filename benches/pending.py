# Listed misses of the pending list

import pathlib

# signoff reads the word after switchslice: as a check of the configuration and refuses any row
# under the locked switchslice:miss:* but that row itself, so each miss stands in signoff/pending
# as a comment row, "# switchslice:miss:NAME  reason", which signoff skips.
COMMENT = "#"


def read_misses(path, prefixes):
    """Return {key: reason} for the rows of a pending list whose key starts with one of prefixes,
    written as a row or as a comment row; raise ValueError on an unreadable list, a row with no
    name or reason, or a key listed twice."""
    try:
        text = pathlib.Path(path).read_text(encoding="utf-8")
    except OSError as error:
        raise ValueError(f"cannot read the pending list {path} ({error.strerror or error})")
    except UnicodeDecodeError as error:
        raise ValueError(f"the pending list {path} is not UTF-8 ({error})")

    # keep the rows under the callers' keys
    misses = {}
    prefixes = tuple(prefixes)
    for number, line in enumerate(text.splitlines(), 1):
        row = line.strip()
        if row.startswith(COMMENT):
            row = row[len(COMMENT):].strip()
        fields = row.split(None, 1)
        if not fields or not fields[0].startswith(prefixes):
            continue
        key = fields[0]
        reason = fields[1].strip() if len(fields) > 1 else ""
        where = f"{path} line {number}"
        if key in prefixes or not reason:
            raise ValueError(f"{where}: garbled row {line.strip()!r}, needs a key and a reason")
        if key in misses:
            raise ValueError(f"{where}: {key} is listed twice")
        misses[key] = reason
    return misses
