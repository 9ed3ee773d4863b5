Window gate fingers with separate series nodes
==============================================

LVS of the first layout of the new topology (``signoff run
signoff/txcore.toml --only drc,lvs,pex``) counted 56 PMOS in the layout
against 52 in the schematic. Each 4 um PMOS of the window gate is drawn as
two fingers, and the node between the two series devices of each finger
pair had no contact, so the layout held two separate series chains where
the schematic has one chain of wide devices.

The series nodes window_s1 and window_s2 now have contacts that join on a
track, so both fingers of each device share the node as in the schematic.
You keep a series node contacted whenever the devices on both sides of it
have more than one finger.
