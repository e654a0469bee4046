"""The cases of the logic bench (tb/test_ctrl.py), in the order they run; tb/run_logic.py runs them at each
corner of CORNERS (the model bench's measured parameters, tests/cases/logic_params.txt) and counts each
case at each corner as CASE_CORNER."""
CORNERS = ["slow", "tt", "fast"]
CASES = ["cold_start_32", "cold_start_31", "ref_absent",
         "ref_above_range_near", "ref_below_range_near", "handover_fails_twice",
         "ref_above_range_far", "ref_below_range_far",
         "lor_while_locked", "ref_return_relock", "standby_1ms_wake", "standby_1ms_wake_31",
         "standby_wake_phases", "standby_wake_phases_31",
         "neighbour_harmonic", "reset_during_search", "registers", "lol_phase_hit",
         "dz_drift_late", "dz_drift_early", "ref_step_out_of_range", "lock_needs_32",
         "standby_ratio_change", "div_missing", "standby_during_search"]
