# .noise aborted on a silent input source

The first noise run stopped with "Too many iterations without convergence"
from the `.noise` analysis, although `.op` and `.ac` on the same circuit
converged. A single kit transistor with a resistor showed the same error.

ngspice needs an AC value on the input source that `.noise` names, even when
only the output noise is used. The message is misleading. The noise bench now
gives the two input sources AC values of 0.5 V and -0.5 V, and both phases run.
