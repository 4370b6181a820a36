from model.linear import linear_figures, margins, open_loop
from model.loop import Loop
from model.parameters import LoopParameters
from model.runs import figures, phase_step_response, relock_time, spread_depth_pct

__all__ = ["LoopParameters", "Loop", "figures", "phase_step_response", "relock_time", "spread_depth_pct",
           "linear_figures", "margins", "open_loop"]
