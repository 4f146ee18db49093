"""giet-lattice technology for laygo2 on SKY130."""

from . import layers, rules
from .grids import load_grids
from .templates import load_templates

__all__ = ["layers", "rules", "load_grids", "load_templates"]
