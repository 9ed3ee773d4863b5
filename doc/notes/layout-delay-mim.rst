Delay capacitor beside the input column
=======================================

With the new transmitter leaves (MPW1-4 of 3.5 um and the window gate
turned round so that each window supply lands near its own corridor), the
kit's deck found one Metal2 spacing error (M2.b) in the lower tier
(``signoff run signoff/txcore.toml --only drc,lvs,pex``). The column that
takes d up from the share-window resistor is the free vss column nearest to
the delay chain, and it now fell inside the window gate, 0.01 um from the
Metal2 of the via stack under the delay MIM (XC1), which sat to the right of
its own column.

The delay MIM is now placed to the left of its column, outside the pulse
generator, where no other stack reaches.
