# Operating point of the whole loop fails

The operating point of the whole deck ends in NaN. Devices drawn with drain and source tied together (the transfer dummies in the filter, dummy loads in the phase generator and the buffer) leave internal nodes of the device model with no DC path, and the matrix is singular.

Workaround: the loop bench starts the transient with uic from voltages saved by earlier runs. The dummies should be redrawn so that no node is left without a DC path, which is still open.
