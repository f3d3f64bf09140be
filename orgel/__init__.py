"""orgel-skew design scripts: corner headers, tables and bench measurements."""
