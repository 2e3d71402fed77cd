# ngspice raw file reader

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

REQUIRED_FIELDS = ("Title", "Plotname", "Flags", "No. Variables", "No. Points")
REAL_FLAGS = {"real", "padded"}


class RawFileError(Exception):
    """A raw file that cannot be read completely."""


class RawMissingError(RawFileError, FileNotFoundError):
    """The raw file does not exist."""


class RawFormatError(RawFileError):
    """A garbled header or a data section that does not match it."""


class RawTruncatedError(RawFileError):
    """The data section holds fewer values than the header claims."""


class RawUnsupportedError(RawFileError):
    """A valid plot of a kind this reader does not handle (complex data)."""


@dataclass(frozen=True)
class RawPlot:
    """One plot of a raw file, with variable names in lower case."""

    title: str
    date: str
    plotname: str
    flags: str
    points: int
    variables: tuple[str, ...]
    types: dict[str, str]
    header: dict[str, str]
    data: dict[str, np.ndarray] = field(repr=False)

    def __getitem__(self, name: str) -> np.ndarray:
        key = name.lower()
        if key not in self.data:
            raise KeyError(f"no variable {name!r} in plot {self.plotname!r}; "
                           f"it holds {', '.join(self.variables)}")
        return self.data[key]

    def __contains__(self, name: str) -> bool:
        return name.lower() in self.data


def read_raw(path, plot=None) -> RawPlot:
    """Read one plot; plot selects by index or plot name when the file holds several."""
    plots = read_plots(path)
    if plot is None:
        if len(plots) != 1:
            names = ", ".join(p.plotname for p in plots)
            raise RawFileError(f"{path}: {len(plots)} plots ({names}); choose one")
        return plots[0]
    if isinstance(plot, int):
        if not -len(plots) <= plot < len(plots):
            raise RawFileError(f"{path}: no plot {plot}, the file holds {len(plots)}")
        return plots[plot]
    matches = [p for p in plots if p.plotname.lower() == str(plot).lower()]
    if len(matches) != 1:
        raise RawFileError(f"{path}: {len(matches)} plots named {plot!r}")
    return matches[0]


def read_plots(path, repeats: bool = False) -> list[RawPlot]:
    """Read every plot of a binary or ASCII raw file, in file order.

    With repeats, a variable listed twice is allowed and the first of its columns is kept, as
    ngspice lists some device noise terms (flicker of the PSP model) twice.
    """
    path = Path(path)
    try:
        content = path.read_bytes()
    except FileNotFoundError:
        raise RawMissingError(2, "raw file not found", str(path)) from None
    if not content:
        raise RawTruncatedError(f"{path}: empty file")

    plots = []
    position = 0
    while position < len(content):
        plot, position = _read_plot(content, position, path, repeats)
        plots.append(plot)
        position = _skip_blank(content, position)
    return plots


def _skip_blank(content: bytes, position: int) -> int:
    while position < len(content) and content[position:position + 1] in (b"\n", b"\r", b" ", b"\t"):
        position += 1
    return position


def _read_plot(content: bytes, position: int, path: Path, repeats: bool = False):
    header, variables, types, section, position = _read_header(content, position, path,
                                                                repeats)
    points = _parse_count(header, "No. Points", path)
    count = len(variables)

    # ngspice fills in the point count only when the run ends, so zero means an unfinished run
    if points == 0:
        raise RawTruncatedError(f"{path}: plot {header['Plotname']!r} claims no points "
                                "(the run did not finish)")

    # Decode data section
    if section == "Binary":
        values, position = _read_binary(content, position, points, count, path)
    else:
        values, position = _read_ascii(content, position, points, count, path)

    data = {}
    for i, name in enumerate(variables):
        data.setdefault(name, values[:, i].copy())
    plot = RawPlot(title=header["Title"], date=header.get("Date", ""),
                   plotname=header["Plotname"], flags=header["Flags"], points=points,
                   variables=tuple(variables), types=types, header=header, data=data)
    return plot, position


def _next_line(content: bytes, position: int, path: Path):
    end = content.find(b"\n", position)
    line = content[position:len(content) if end < 0 else end].decode("latin-1").rstrip("\r")

    # Control characters mean data where the header should be, not a cut file
    if any(ord(character) < 32 and character != "\t" for character in line) or "\x7f" in line:
        raise RawFormatError(f"{path}: non-text bytes in the header near {line[:40]!r}")
    if end < 0:
        raise RawTruncatedError(f"{path}: header ends before its data section")
    return line, end + 1


def _read_header(content: bytes, position: int, path: Path, repeats: bool = False):
    header: dict[str, str] = {}
    variables: list[str] = []
    types: dict[str, str] = {}

    # Collect header fields
    line, position = _next_line(content, position, path)
    if not line.startswith("Title:"):
        raise RawFormatError(f"{path}: plot does not start with 'Title:' ({line[:40]!r})")
    while True:
        key, separator, value = line.partition(":")
        if not separator or not key or key != key.strip() or "\t" in key:
            raise RawFormatError(f"{path}: garbled header line {line[:60]!r}")
        if key in ("Binary", "Values"):
            section = key
            break
        if key in header:
            raise RawFormatError(f"{path}: header field {key!r} given twice")
        header[key] = value.strip()

        # Read the variable list that follows
        if key == "Variables":
            if "No. Variables" not in header:
                raise RawFormatError(f"{path}: 'Variables:' comes before 'No. Variables:'")
            for _ in range(_parse_count(header, "No. Variables", path)):
                line, position = _next_line(content, position, path)
                name, kind = _parse_variable(line, len(variables), path)
                if name in types and not repeats:
                    raise RawFormatError(f"{path}: variable {name!r} listed twice")
                variables.append(name)
                types[name] = kind
        line, position = _next_line(content, position, path)

    # Check required fields and flags
    missing = [key for key in REQUIRED_FIELDS if key not in header]
    if missing:
        raise RawFormatError(f"{path}: header lacks {', '.join(missing)}")
    if not variables:
        raise RawFormatError(f"{path}: header lists no variables")
    flags = set(header["Flags"].lower().split())
    if "complex" in flags:
        raise RawUnsupportedError(f"{path}: complex plot {header['Plotname']!r} is not supported")
    if "real" not in flags or not flags <= REAL_FLAGS:
        raise RawFormatError(f"{path}: unknown flags {header['Flags']!r}")
    return header, variables, types, section, position


def _parse_count(header: dict[str, str], key: str, path: Path) -> int:
    text = header[key]
    if not text.isdigit():
        raise RawFormatError(f"{path}: {key} is {text!r}, not a count")
    return int(text)


def _parse_variable(line: str, index: int, path: Path):
    fields = line.split()
    if line[:1] not in (" ", "\t") or len(fields) < 3 or fields[0] != str(index):
        raise RawFormatError(f"{path}: variable {index} is listed as {line[:60]!r}")
    return fields[1].lower(), fields[2]


def _read_binary(content: bytes, position: int, points: int, count: int, path: Path):
    size = points * count * 8
    available = len(content) - position
    if available < size:
        raise RawTruncatedError(f"{path}: {points} points claimed, data holds "
                                f"{available / (count * 8):.2f}")

    # Allow only blank space or the next plot after the data
    end = position + size
    rest = _skip_blank(content, end)
    if rest < len(content) and not content.startswith(b"Title:", rest):
        raise RawFormatError(f"{path}: data continues past the {points} points claimed")
    values = np.frombuffer(content, dtype="<f8", count=points * count, offset=position)
    return values.reshape(points, count), end


def _read_ascii(content: bytes, position: int, points: int, count: int, path: Path):
    # Stop at the next plot, which starts with a 'Title:' line
    end = content.find(b"\nTitle:", position)
    end = len(content) if end < 0 else end + 1
    tokens = content[position:end].split()

    # Expect each point as its index followed by one value per variable
    stride = count + 1
    if len(tokens) < points * stride:
        raise RawTruncatedError(f"{path}: {points} points claimed, data holds "
                                f"{len(tokens) / stride:.2f}")
    if len(tokens) > points * stride:
        raise RawFormatError(f"{path}: data continues past the {points} points claimed")
    table = np.array(tokens, dtype=object).reshape(points, stride)
    indices = [token.decode("latin-1") for token in table[:, 0]]
    if indices != [str(i) for i in range(points)]:
        first = next(i for i, text in enumerate(indices) if text != str(i))
        raise RawFormatError(f"{path}: point {first} is numbered {indices[first]!r}")
    try:
        values = np.array([float(token) for token in table[:, 1:].ravel()], dtype=float)
    except ValueError as error:
        raise RawFormatError(f"{path}: unreadable value ({error})") from None
    return values.reshape(points, count), end
