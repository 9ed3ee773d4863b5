Two nets run together on one track
==================================

While the stacks of the pulse generator were reordered, the delay chain was
moved beside the window gate, and ``signoff extract signoff/sagrel.toml
txcore`` stopped at LVS with d joined to delay_1 and no rhigh in the layout.
Both nets share the lowest track of the lower tier, and the new order put
the resistor's two columns next to each other, so the two spans overlapped.
The script drew both tracks without a complaint.

``spans`` in ``layout/txcore.tcl`` now stops when two nets on one track
come within 0.6 um of each other, and names the tier, the nets and the
track. The delay chain stays at the outer end of the pulse generator.
