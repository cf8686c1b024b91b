# Optional hint for the layout engine (cellsynth.layout.hints): the try that closed last time.
# The search starts there and wraps; without this file the cell closes from the first try
# (make bench-engine runs it so: about 9 min on this machine).
first_try: 36
