"""udpl-cellsynth: power-balanced DDPL cells for IHP SG13G2 and the layout synthesiser that draws them.

Stages, one module each: tech (rule table and row conventions, data in tech/*.yaml),
cdl (hand-written schematics), devices, place, route, layout (GDS), views (LEF, Liberty,
Verilog), signoff (kit DRC/LVS, XOR against the kit), extract, char (characterisation),
balance (power-balance metrics).
"""
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("UDPL_BUILD") or ROOT / "build")   # everything regenerated goes here
CELLS = ROOT / "cells"
VIEWS = ROOT / "views"
