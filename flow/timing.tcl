# Timer settings for every step

# Time rst_n through the asynchronous clear arcs, which the timer skips by
# default. The flow sources this inside a procedure, hence the global name.
set ::sta_preset_clear_arcs_enabled 1
