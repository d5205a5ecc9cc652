# ----------------------------------------------------------------------------
# __init__.py
# Mixer figures from ngspice waveform dumps
# ----------------------------------------------------------------------------
"""Mixer figures from ngspice waveform dumps, by figure family:

  base         readers of wrdata and `name = value` files, trace and window checks
  spectrum     tones over a coherent window: gain, LO leakage, offset, gain budget
  noise        frozen-LO noise: states weighted by their time shares; the switch
               gates' levels and hand-off share of the quadrature channel
  quadrature   I and Q: balance, image rejection, the divider's start
  compression  the 1 dB compression search, and curve records (1 dB point, IIP3)
  stress       device voltages from a raw file and the expanded netlist listing
  settle       the node furthest from its bias
  cli          `python3 -m mixer.measure CMD`, the commands of every family

The names below are the package's interface; import them from mixer.measure.
"""

from mixer.measure.base import (EDGE_SLACK, GRID_STEP, IF_HZ, LO_HZ, RF_HZ, WINDOW,
                                MeasureError, read_values, read_wave)
from mixer.measure.compression import (compression_at_pins, compression_point,
                                       compression_search, iip3, weaker_drop, with_amplitude)
from mixer.measure.noise import (STATE_SPLIT, balanced_fraction, check_states_differ,
                                 gate_levels, handoff_share, input_noise_nv, iq_noise_nv,
                                 part_noise, read_contributions, refer_nv, weighted_density)
from mixer.measure.quadrature import (IQ_TONE_FLOOR, PERIOD_SLACK, divider_start,
                                      image_rejection_db, iq_balance)
from mixer.measure.settle import worst_settle
from mixer.measure.spectrum import (CYCLE_SLACK, RF_FLOOR, conversion_gain_db, gain_budget,
                                    line_spectrum, lo_leakage_mv, offset_mv, tone)
from mixer.measure.stress import device_voltages, read_mos_listing, read_raw, voltage_span
