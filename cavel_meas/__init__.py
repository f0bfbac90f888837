from .acmeas import cutoff_hz, gain_db_at, rejection_db, ripple_db
from .loop import middlebrook, phase_margin, unity_frequency
from .netlist import devices, save_lines
from .noise import integrate_noise
from .rawfile import read_raw, read_wrdata, vector
from .run import figure_lines, ngspice
from .search import largest_amplitude, nearest_code
from .spectrum import hd3_dbc, tone_amplitudes, tone_ratio_db
from .stress import max_lv_voltage, max_vce
