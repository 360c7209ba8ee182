# Top: driver outputs shorted to their inputs

The first jiarect_analog named the outputs of its kit-cell drivers d0 to d3, rst_s, az and stb,
the ports' own names in lower case. SPICE names ignore case, so every driver's output was its
own input: the logic drove the bank switches and the sampler and comparator phases directly,
against the buffers. It showed when the stress bench, whose netlist reader kept case, asked
ngspice for v(xtop.d0) and found no such node. The outputs are now bd0 to bd3, brst, baz and
bstb, the netlist reader folds case as SPICE does, and a scan of every cell found no other net
that repeats a port's name in another case.
