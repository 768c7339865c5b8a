"""The kit's paths, the corner table and the characterisation netlist.

ngspice 45 cannot run the kit's sg13g2_io netlist as shipped, so every deck includes a repaired copy of it. The
repair gives the antenna diodes a zero transit time and ties the floating rppd body nodes to iovss, and touches
nothing else.
"""

import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = "ihp-sg13g2"
LIMITS = ROOT / "signoff" / "opxtalk.limits.toml"
NETLIST = ROOT / "build" / "netlist" / "sg13g2_io.spi"
PENDING = ROOT / "signoff" / "pending"

# iovdd of each kit corner, as the corner's name states it
IOVDD = {"typ_1p2V_3p3V_25C": 3.3, "fast_1p32V_3p6V_m40C": 3.6, "slow_1p08V_3p0V_125C": 3.0}

ANTENNA_MODELS = ("darea", "dperim", "dcorner", "dparea", "dpperim", "dpcorner")
ANTENNAS = ("dantenna", "dpantenna")
SUFFIX = "_tt0"

MODELS = "libs.tech/ngspice/models"
MODEL_LIBRARIES = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerDIO.lib",
                   "diodes.lib")

# The parts of the kit that we read or that our decks name, as (path under PDK_ROOT/PDK, is a folder). The OSDI
# libraries are left to the run, because the .spiceinit names them and ngspice refuses a run without them.
KIT_PARTS = (("libs.tech/ngspice/.spiceinit", False), (MODELS, True),
             *((f"{MODELS}/{name}", False) for name in MODEL_LIBRARIES),
             ("libs.ref/sg13g2_io/spice/sg13g2_io.spi", False))


class KitError(RuntimeError):
    pass


def unreadable(error):
    """Why a text file could not be read, for a message that names the file: the OSError's own words, or the
    first byte that is not UTF-8 with its offset and line."""
    if isinstance(error, UnicodeDecodeError):
        line = error.object[:error.start].count(b"\n") + 1
        return f"byte 0x{error.object[error.start]:02x} at offset {error.start} (line {line}) is not UTF-8"
    return str(error)


def _missing(root, name, folder):
    kind = "folder" if folder else "file"
    return KitError(f"no {kind} {name} under PDK_ROOT={root}, which must hold the whole {PDK} kit")


def pdk_root():
    """PDK_ROOT, once it is known to hold every part of the kit that we read or that our decks name."""
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not (root / PDK).is_dir():
        raise _missing(root, PDK, True)
    for part, folder in KIT_PARTS:
        path = root / PDK / part
        if not (path.is_dir() if folder else path.is_file()):
            raise _missing(root, f"{PDK}/{part}", folder)
    return root


def kit_path(*parts):
    return pdk_root().joinpath(PDK, *parts)


def models_folder():
    return kit_path(MODELS)


def kit_netlist():
    return kit_path("libs.ref", "sg13g2_io", "spice", "sg13g2_io.spi")


def kit_liberty(corner):
    root, part = pdk_root(), f"libs.ref/sg13g2_io/lib/sg13g2_io_{corner}.lib"
    if not (root / PDK / part).is_file():
        raise _missing(root, f"{PDK}/{part}", False)
    return root / PDK / part


def _text(path, what):
    try:
        return Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"cannot read {what} {path}: {unreadable(error)}") from error


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    res: str
    cap: str
    vdd: float
    temp: float
    iovdd: float

    @property
    def sections(self):
        """(library file, section) pairs, the ones signoff loads for the same corner."""
        diodes = self.process if self.process in ("ss", "ff") else "tt"
        return [("cornerMOSlv.lib", f"mos_{self.process}"), ("cornerMOShv.lib", f"mos_{self.process}"),
                ("cornerRES.lib", f"res_{self.res}"), ("cornerCAP.lib", f"cap_{self.cap}"),
                ("cornerDIO.lib", f"dio_{diodes}")]

    def model_lines(self):
        folder = models_folder()
        return "\n".join(f".lib {folder / library} {section}" for library, section in self.sections)


def pending_row(key, path=PENDING):
    """The reason of the row of signoff/pending under key, or None where no row has that key."""
    for line in _text(path, "the pending list").splitlines():
        words = line.split(None, 1)
        if words and not line.lstrip().startswith("#") and words[0] == key:
            return words[1].strip() if len(words) > 1 else ""
    return None


def corners(path=LIMITS):
    """The corners of the locked specification, in its order."""
    text = _text(path, "the corner table")
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"cannot read the corner table {path}: {error}") from error
    if table.get("kit") != PDK:
        raise KitError(f"{path} names kit {table.get('kit')!r}; opxtalk characterises {PDK}")
    found = []
    for entry in table.get("corner", []):
        name = entry.get("name")
        if name not in IOVDD:
            raise KitError(f"{path}: corner {name!r} is not a kit corner of sg13g2_io")
        try:
            found.append(Corner(name, entry["process"], entry.get("res", "typ"), entry.get("cap", "typ"),
                                float(entry["vdd"]), float(entry["temp"]), IOVDD[name]))
        except KeyError as error:
            raise KitError(f"{path}: corner {name} has no {error.args[0]}") from error
    if not found:
        raise KitError(f"{path} has no [[corner]]")
    return found


def corner(name, path=LIMITS):
    for one in corners(path):
        if one.name == name:
            return one
    raise KitError(f"no corner {name!r} in {path}")


# Netlist repair

def _antenna_copies():
    """The kit's two antenna subcircuits and their six diode models, renamed and with tt = 0."""
    text = _text(models_folder() / "diodes.lib", "the kit's diode models")
    lines = []
    for model in ANTENNA_MODELS:
        card = re.search(rf"(?im)^\.model\s+{model}\s+D\s*\(.*?\)\s*$", text)
        if not card:
            raise KitError(f"diodes.lib has no model {model}")
        card = re.sub(rf"(?i)^(\.model\s+){model}\b", rf"\g<1>{model}{SUFFIX}", card[0])
        card = re.sub(r"(?i)\btt\s*=\s*[-+\d.eE]+", "tt=0", card)
        lines.append(card)
    for antenna in ANTENNAS:
        body = re.search(rf"(?ims)^\.subckt\s+{antenna}\b.*?^\.ends\s+{antenna}\b", text)
        if not body:
            raise KitError(f"diodes.lib has no subcircuit {antenna}")
        body = re.sub(rf"\b{antenna}\b", antenna + SUFFIX, body[0])
        for model in ANTENNA_MODELS:
            body = re.sub(rf"(?m)^(D\w*\s+\S+\s+\S+\s+){model}\b", rf"\g<1>{model}{SUFFIX}", body)
        lines.append(body)
    return lines


def _master(words):
    """The subcircuit that an X line instantiates: its last word that is no parameter."""
    plain = [word for word in words if "=" not in word]
    return plain[-1] if len(plain) > 1 else None


def repair(text):
    """(repaired text, [(line number, old line, new line)]) of the kit's sg13g2_io netlist."""
    lines = text.split("\n")

    # subcircuits whose floating rppd body has no ground port to go to
    portless, subcircuit, ports = set(), None, []
    for number, line in enumerate(lines):
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            subcircuit, ports = words[1], words[2:]
        elif words[:1] and words[0].lower() == ".ends":
            subcircuit, ports = None, []
        elif words[:1] and words[0][0] in "Xx" and "sub!" in words and _master(words) == "rppd":
            if subcircuit is None:
                raise KitError(f"line {number + 1}: an rppd body on sub! outside any subcircuit has no iovss to tie to")
            if "iovss" not in ports:
                portless.add(subcircuit)

    changed = []
    for number, line in enumerate(lines):
        words = line.split()
        new = line
        if words[:1] and words[0].lower() == ".subckt" and words[1] in portless:
            new = line.rstrip() + " iovss"
        elif words[:1] and words[0][0] in "Xx":
            master = _master(words)
            if master == "rppd" and "sub!" in words:
                new = re.sub(r"(?<!\S)sub!(?!\S)", "iovss", line)
            elif master in ANTENNAS:
                new = re.sub(rf"(?<!\S){master}(?!\S)", master + SUFFIX, line)
            elif master in portless:
                new = re.sub(rf"(?<!\S){master}(?!\S)", f"iovss {master}", line)
        if new != line:
            changed.append((number + 1, line, new))
            lines[number] = new
    return "\n".join(lines), changed


def write_netlist(path=NETLIST):
    """Writes the characterisation netlist and returns its path."""
    source = kit_netlist()
    shipped = _text(source, "the kit's sg13g2_io netlist")
    try:
        text, changed = repair(shipped)
    except KitError as error:
        raise KitError(f"{source}: {error}") from error
    if not changed:
        raise KitError(f"{source}: nothing to repair; is this the kit's sg13g2_io netlist?")
    head = [f"* written by opxtalk.kit.write_netlist from {source}",
            f"* {len(changed)} lines repaired: antenna diodes with tt = 0 (suffix {SUFFIX}), rppd bodies on iovss", ""]
    text = "\n".join(head) + text.rstrip("\n") + "\n\n* antenna diodes with tt = 0\n" + "\n".join(_antenna_copies()) + "\n"
    path = Path(path)

    # Runs of another process may be reading the netlist, so an unchanged file is left alone and a changed one is
    # replaced in one step rather than truncated and written.
    try:
        if path.read_text(encoding="utf-8") == text:
            return path
    except (OSError, UnicodeDecodeError):
        pass
    spare = path.with_name(f".{path.name}.{os.getpid()}")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        spare.write_text(text, encoding="utf-8")
        os.replace(spare, path)
    except OSError as error:
        spare.unlink(missing_ok=True)
        raise KitError(f"cannot write the characterisation netlist {path}: {error}") from error
    return path
