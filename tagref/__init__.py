# tagref trim and measurement package

from tagref.measure import (
    MeasureError,
    box_tc_ppm,
    largest_step_mv,
    loop_gain_db,
    parse_figures,
    peak_gain_db,
    span_mv,
    tian_loop_gain,
)
from tagref.trim import TrimError, code_to_pins, parse_measurements, pins_to_code, select_code
