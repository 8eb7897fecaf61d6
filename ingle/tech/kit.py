# ---------------------------------------------------------------------------
# kit.py: technology lookup, rules in integer nanometres
# ---------------------------------------------------------------------------
import tomllib
from pathlib import Path

from .layers import LAYERS, METALS

HERE = Path(__file__).resolve().parent

# kit name: rule file
KITS = {"sky130": HERE / "rules.toml"}


class UnknownKit(LookupError):
    pass


class RuleError(ValueError):
    pass


class Technology:
    def __init__(self, name, rule_file):
        self.name   = name
        self.layers = LAYERS
        self.metals = METALS
        try:
            text = Path(rule_file).read_text()
        except OSError as error:
            raise RuleError(f"{name}: cannot read rule file {rule_file}: {error}") from None
        try:
            table = tomllib.loads(text)
        except tomllib.TOMLDecodeError as error:
            raise RuleError(f"{name}: rule file {rule_file} is garbled: {error}") from None
        for section in ("rules", "areas", "pitch"):
            if section not in table:
                raise RuleError(f"{name}: rule file {rule_file} has no [{section}] section")
        self.grid_nm = round(table["pitch"]["grid"] * 1000)
        self._rules  = {key: self._nm(key, value) for key, value in table["rules"].items()}
        self._areas  = {key: self._nm(key, value, 10**6) for key, value in table["areas"].items()}
        self._pitch  = {key: self._nm(key, value) for key, value in table["pitch"].items()}

    def _nm(self, key, value, scale=1000):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise RuleError(f"{self.name}: rule {key} = {value!r} is not a positive size")
        return round(value * scale)

    def rule(self, key):
        """Length rule in nm."""
        if key not in self._rules:
            raise RuleError(f"{self.name}: no rule named {key}")
        return self._rules[key]

    def area(self, key):
        """Area rule in nm2."""
        if key not in self._areas:
            raise RuleError(f"{self.name}: no area rule named {key}")
        return self._areas[key]

    def pitch(self, key):
        if key not in self._pitch:
            raise RuleError(f"{self.name}: no layout pitch named {key}")
        return self._pitch[key]

    def snap(self, value):
        """Round to the manufacturing grid."""
        return int(round(value / self.grid_nm)) * self.grid_nm

    def snap_down(self, value):
        return int(value // self.grid_nm) * self.grid_nm

    def layer(self, name, purpose="drawing"):
        try:
            return self.layers[name][purpose]
        except KeyError:
            raise RuleError(f"{self.name}: no layer {name}/{purpose}") from None


def load(kit="sky130", rule_file=None):
    """Technology for a kit name; a kit that is not on this machine fails."""
    if kit not in KITS:
        known = ", ".join(sorted(KITS))
        raise UnknownKit(f"no technology for kit '{kit}' (known: {known})")
    return Technology(kit, rule_file or KITS[kit])
