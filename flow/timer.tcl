# time the paths through asynchronous clear pins, which OpenSTA leaves out by default
set ::sta_preset_clear_arcs_enabled 1
