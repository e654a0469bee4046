"""The cases of the logic bench (tb/test_ctrl.py), in the order they run; tb/run_logic.py counts against it."""
CASES = ["cold_start_32", "cold_start_31", "ref_absent", "ref_high_10pct", "ref_low_10pct",
         "ref_above_range_near", "ref_below_range_near", "handover_fails_twice",
         "lor_while_locked", "ref_return_relock", "standby_1ms_wake", "standby_wake_phases",
         "neighbour_harmonic",
         "reset_during_search", "registers", "lol_phase_hit", "dz_drift_late", "dz_drift_early", "ref_step_out_of_range",
         "lock_needs_32",
         "standby_during_search"]
