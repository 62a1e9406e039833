# Codawake

Codawake is an always-on 403.5 MHz wake-up receiver for the MICS band in SKY130.
