# ---------------------------------------------------------------------------
# ingle/tech: SKY130 layers, rules, laygo2 templates and grids
# ---------------------------------------------------------------------------
from .kit import RuleError, Technology, UnknownKit, load
