# Model bandwidth off by up to 14 %

The first fitted model met model_zt at tt (0.03 dB), but its bandwidth read 1133 MHz and then
1214 MHz against the chain's 1066 MHz (`signoff sim signoff/temvor.toml model --corner tt`, on the
sources before commit e4a86d0).

Causes, found by composing the block responses against the fitted ones at tt:

- The post-amplifier has 30 degrees of phase lag at 1 GHz with only 0.1 dB of loss, which one
  pole cannot follow. Its fit had a log error of 6 % rms.
- The fits ran to 3 GHz, so the points far above the band pulled the poles away from the
  -3 dB region.
- The feedback capacitance found by the inverter's fit was not in the Verilog-A model, and the
  followers' output capacitance had the OTA's input capacitance taken off, though the follower
  block already carries the OTA as its load.

Fix: the post-amplifier is a pole pair (natural frequency and Q), every core and follower fit
stops at 1.5 GHz (about 1.5 times the chain's bandwidth at each corner), `cf` is in the model,
and `cout` is taken as fitted. The model then reads 1045, 935 and 989 MHz against the chain's
1066, 946 and 1028 MHz at tt, slow and fast (0 uA), within 4 % (sign-off run of commit 7c17acf).

The sink law was first a plain softplus of the gate voltage, whose slope was 10 % off at 60 uA, so
the model's high-pass corner read 28.8 kHz against 31.7 kHz at tt and 50 uA (same bench, sources
before commit e4a86d0). A power of the softplus (fitted exponent 1.26 at tt) follows the
degenerated sink from weak inversion to its resistive top within 1 %, and the corner then reads
32.2 kHz.
