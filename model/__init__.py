from model.params import Cell, Loop, ModelError, Scenario, load, loop_from, with_mismatch
