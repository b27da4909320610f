from .currents import MARGIN, currents
from .dac import PAD_WIDTH, centroid_pattern, dac_devices, dac_part, finger_metal, small_places
from .geometry import (GRID, LEF_NAMES, METAL1, METAL2, METAL3, METAL4, METAL5, PIN, TECH_LEF, TEXT, TOPMETAL1,
                       current_limits, tech_lef_statements, thin_current)
from .parts import draw_pcells, pcell_job
from .placement import floorplan, plan
from .router import Pin, Router
from .wiring import instantiate
from . import rf
from .writer import build, write
