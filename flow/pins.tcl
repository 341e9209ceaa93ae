# chain in on the left, out on the right, the code towards the shaper above
set_io_pin_constraint -pin_names {sdi sck strobe rst_n} -region left:*
set_io_pin_constraint -pin_names {sdo} -region right:*
set_io_pin_constraint -pin_names {t0 t1 t2} -region top:*
