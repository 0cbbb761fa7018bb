# ------------------------------------------------------------------------------
# settings.sh    Reference, steps and pin timing of the loop decks
# ------------------------------------------------------------------------------
# Sourced by benches/loop.sh and benches/timing.sh before the parts that read
# them.

reference_hz=250e6
reference_period=4e-9
settle_cycles=100

# Largest steps of the loop runs, tried in turn while ngspice stops on a time
# step too small. 1.5 ps gave the phase errors of 1 ps within 0.03 ps from
# the second injection on, at 0.7 times the CPU time. At ff the runs stopped
# at 1.5 ps as tc rose before the first injection, because the outputs of the
# controller's input gates on tc and hit carried no wire load: Newton diverged
# there (tcb at 10 V), and ngspice named the first unconverged node,
# xtop.xbias.run. Each now carries cwire as every local net does. At tt a
# largest step of 2 ps took about 12% less CPU in the runs from lock, but
# moved the first two errors at N = 10 by up to 0.17 ps and the model's gain
# error at N = 18 by 1.2 points, so the runs stay at 1.5 ps.
largest_steps="1.5p 1p"

# Controller's pins in the decks: the close falls on the reference edge at
# deck_close, and each pin changes a flop's clock-to-output after its edge
deck_close=1e-9
launch=50e-12
