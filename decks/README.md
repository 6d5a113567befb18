# Deck templates

`session.sp` is the ngspice session of one cell at one corner. Fields in braces are filled by src/session.cpp. The control block is written per split: `alterparam` of every device's length parameter, `reset`, then one transient per point with its measurements between `@@` markers.
