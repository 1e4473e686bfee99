# Transistor stretch refused after a small restart error

The transistor run places each reference edge at the settling run's skew ahead of the feedback
edge that it predicts from the ready run's last edges and period. The restart also moves vctrl
and C1 by the ready run's own frequency miss (0.05 mV at tt), so the ring's period changes a
little before the first feedback edge, and the prediction can be off by a few picoseconds. In the
clean-clone run at ce7a8ef the first skew at tt came 3.1 ps from where it was placed, and after
two lead cycles the skew was still rising by 2.05 ps over the six-cycle stretch, so the stretch
was refused and tt gave no spur, power or lock. In the run at 85494a8 the same deck had started
within 1 ps.

Fix: five lead cycles before the stretch, in place of two. The loop takes up most of such an
error in a few cycles and the rest with the slow tail of R C1.
