* controller supply stand-in
rload VO GND 32.1k
