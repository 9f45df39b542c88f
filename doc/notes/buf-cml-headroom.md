# Buffer CML pair starved of headroom

The first buffer used pfet_01v8 for the bias diode, the tail and the pair, with the pair bulk at vdd. At the tt operating point the diode needed 1.55 V source to gate for the 94 µA of the bias sink, the tail node sat at 1.72 V, and the pair carried 69 µA. The CML swing was 0.39 V, and at ss clk_out_p did not toggle. An lvt pair (W = 4 µm, L = 0.35 µm) still left the tail node at 1.67 V with the tail in triode, and the swing at 0.44 V, because the lvt device at 0.35 µm carries only about 120 µA/µm at full gate drive at ss.

The mirror is now lvt at L = 0.5 µm (the ibias node sits at 0.97 V at tt), and the pair is pfet_01v8, W = 6 µm, L = 0.15 µm, in its own n-well tied to the tail so that it has no body effect. The swing is now 0.63 V at every corner, and the duty cycle of clk_out_p is 51.4%, 50.0% and 49.0% at tt, ss and ff.

The PMOS pair was later replaced by an NMOS pair with AC-coupled gates (buf-redesign.md).
