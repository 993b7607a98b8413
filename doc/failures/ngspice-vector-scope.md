# Lost vectors between analyses

In the loop bench a vector made after `op` vanished once `ac` changed the current plot. The `alter` that used it failed, the next `alter` succeeded, and the margin came out wrong with no error.

Fix: values that must outlive an analysis are kept in `set` variables. A related trap: a `save` list without the onoise vectors made ngspice skip `.noise` with "no data saved", so the noise bench saves them explicitly.
