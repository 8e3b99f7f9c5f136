"""Behavioural model of the vindsm modulator"""
from .figures import (dc_estimate, dc_sweep, overload_free_dbfs, sine_input, snr_variation, sndr_db,
                      sndr_ripple_db, term_powers)
from .loop import simulate
from .parameters import ModelError, Parameters, load_parameters
from .sndr import SndrError, measure_sndr
