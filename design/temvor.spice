* ----------------------------------------------------------------------------
* temvor.spice    Temvor front end, top level
* ----------------------------------------------------------------------------

.include core.spice
.include restore.spice
.include out_buffer.spice

.subckt temvor in outp outn vdd vss ib_tail ib_ota ib_buf lo
xcore    in pa_p pa_n ib_ota ib_tail lo vdd vss core
xrestore outp outn in ib_ota vdd vss restore
xbufp    pa_p outp ib_buf vdd vss out_buffer
xbufn    pa_n outn ib_buf vdd vss out_buffer
.ends temvor
