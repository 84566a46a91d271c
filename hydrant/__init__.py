"""hydrant: measurement code of the hydrant-lna benches.

wave   reads ngspice wrdata files
tone   crossings and single-tone phasors of transient waveforms
rf     S11, gain, worst case, band limits and Touchstone output from .ac results
noise  noise figure from .noise and the noise-factor budget
"""
