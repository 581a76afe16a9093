"""Layout checks: DRC (KLayout deck and Magic), extraction, LVS, symmetry and guard rings."""
from tigmo.verify.checks import guard_ring_check, symmetry_check
from tigmo.verify.drc import klayout_drc, magic_drc
from tigmo.verify.lvs import magic_extract, netgen_lvs
from tigmo.verify.result import CheckResult
from tigmo.verify.signoff import Signoff, signoff, signoff_files

__all__ = ["CheckResult", "Signoff", "guard_ring_check", "klayout_drc", "magic_drc",
           "magic_extract", "netgen_lvs", "signoff", "signoff_files", "symmetry_check"]
