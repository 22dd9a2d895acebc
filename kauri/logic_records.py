import gzip
import re
from pathlib import Path

# Codes, I and status of kauri_ctrl packed into one word a reference cycle, low bits first.
FIELDS = [("state", 4), ("pvt", 4), ("acq", 5), ("trk", 6), ("integ", 18), ("lock", 1), ("lost", 1),
          ("cal_fail", 1), ("irq", 1), ("slip", 1), ("track_normal", 1), ("dco_en", 1), ("bias_en", 1),
          ("div_rst_n", 1)]
CASE_LINE = re.compile(r"^case (\S+) (\d+)$")
WORD_LINE = re.compile(r"^[0-9a-f]{1,12}$")


class RecordsError(ValueError):
    pass


def word(record):
    """The record's fields packed as FIELDS lists them."""
    value, low = 0, 0
    for name, width in FIELDS:
        field = record[name]
        if field is None or not 0 <= int(field) < 1 << width:
            raise RecordsError(f"{name} = {field!r} does not fit {width} bits")
        value |= int(field) << low
        low += width
    return value


def fields(value):
    unpacked, low = {}, 0
    for name, width in FIELDS:
        unpacked[name] = (value >> low) & ((1 << width) - 1)
        low += width
    return unpacked


def write(path, results, header):
    """One gzip text file: the header as comment lines, then every case's words in order."""
    lines = [f"# {line}" for line in header]
    for result in results:
        words = [word(record) for record in result["records"]]
        lines.append(f"case {result['name']} {len(words)}")
        lines += [f"{value:x}" for value in words]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    with open(path, "wb") as handle:
        with gzip.GzipFile(fileobj=handle, mode="wb", mtime=0, filename="") as packed:
            packed.write(("\n".join(lines) + "\n").encode())


def read(path):
    """{case name: [words]} from a file that write() made."""
    try:
        text = gzip.decompress(Path(path).read_bytes()).decode()
    except (OSError, EOFError, UnicodeDecodeError) as error:
        raise RecordsError(f"{path} can't be read: {error}") from None
    cases, current, expected = {}, None, 0
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("#"):
            continue
        found = CASE_LINE.match(line)
        if found:
            if current is not None and len(cases[current]) != expected:
                raise RecordsError(f"{path}: case {current} has {len(cases[current])} of {expected} cycles")
            current, expected = found.group(1), int(found.group(2))
            if current in cases:
                raise RecordsError(f"{path}: case {current} appears twice")
            cases[current] = []
        elif current is not None and WORD_LINE.match(line):
            cases[current].append(int(line, 16))
        else:
            raise RecordsError(f"{path} line {number} is not a case or a record: {line[:40]!r}")
    if current is None:
        raise RecordsError(f"{path} holds no case")
    if len(cases[current]) != expected:
        raise RecordsError(f"{path}: case {current} has {len(cases[current])} of {expected} cycles")
    return cases


def differences(stored, results):
    """One line for every case whose records differ from the stored ones, at its first differing cycle."""
    found = []
    ran = set()
    for result in results:
        name = result["name"]
        ran.add(name)
        if name not in stored:
            found.append(f"{name}: not recorded")
            continue
        now = [word(record) for record in result["records"]]
        before = stored[name]
        for cycle, (old, new) in enumerate(zip(before, now)):
            if old != new:
                old_fields, new_fields = fields(old), fields(new)
                moved = ", ".join(f"{key} {old_fields[key]} to {new_fields[key]}" for key in old_fields
                                  if old_fields[key] != new_fields[key])
                found.append(f"{name}: cycle {cycle}, {moved}")
                break
        else:
            if len(before) != len(now):
                found.append(f"{name}: {len(before)} cycles recorded, {len(now)} now")
    found += [f"{name}: recorded but not run" for name in sorted(set(stored) - ran)]
    return found
