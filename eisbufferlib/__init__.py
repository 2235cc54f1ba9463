"""SKY130 layout primitives and the analog blocks built from them."""

from .errors import DesignRuleError

__all__ = ["DesignRuleError"]
