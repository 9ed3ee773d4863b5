Share window shorter on falling data
====================================

The share window measured 592 ps after a rising data edge but only 415 ps
after a falling one (save1010 without the receiver, typical, first pulse
generator schematic). The complement dd_del_b was taken one stage before
dd_del, so a falling edge closed the AOI22 window after three chain stages
while a rising edge needed five. The fix places dd_del_b after dd_del, so
both edges pass five stages. The two windows now differ by about 45 ps at
typical, which comes from the opposite edge directions through the loaded
stages.
