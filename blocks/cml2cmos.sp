* the buffer is the leaf cell cml2cmos itself, with the same ports, so nothing is defined here
