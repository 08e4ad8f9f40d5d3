# Small datasheet

Prose that the script must leave as it is.

<!-- generated: corners -->
old corners
<!-- end generated -->

More prose, with a figure of its own: 42.

<!-- generated: results -->
old results
<!-- end generated -->

<!-- generated: model -->
<!-- end generated -->

## Open

<!-- generated: pending -->
old pending
<!-- end generated -->

Closing prose.
