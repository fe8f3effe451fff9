from .core import CORE, PHASES
from .top import PORTS, build
from .trim import TRIM_PORTS

__all__ = ["CORE", "PHASES", "PORTS", "TRIM_PORTS", "build"]
