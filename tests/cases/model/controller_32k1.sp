* controller supply stand-in
rcontroller VO GND 32.1k
