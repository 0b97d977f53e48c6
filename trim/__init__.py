#------------------------------------------------------------------------------
# __init__.py    Production trim of ricsar
#------------------------------------------------------------------------------
from .procedure import TrimError, TrimResult, trim_die

__all__ = ["TrimError", "TrimResult", "trim_die"]
