set_dont_touch [get_cells clock_buffer]
