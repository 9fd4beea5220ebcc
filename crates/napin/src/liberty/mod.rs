//! Liberty: read the kit header and tables, write napin libraries.
