Behavioural loop: edges read through fast bridges
=================================================

The first runs of the behavioural loop at word 39 counted 185 feedback periods
after settling that missed (N + k/8) times the ring period by more than 1% of
T/8, with a repeating error of about ±1 ps. The digital reference, feedback and
tap0 signals were copied to analog nodes for measurement through a dac_bridge
with 20 ps edges. The bridge sets no breakpoint at the end of its ramp, so a
time step of up to 13 ps could span a corner of the ramp and move the
interpolated mid-point crossing by up to half a step.

The probe bridges now ramp over 100 ps (tprobe), several maximum time steps, so
every mid-point crossing is interpolated between two samples on the straight
part of the ramp. The error left after this fix came from the ring model
itself and is described in its own note.
