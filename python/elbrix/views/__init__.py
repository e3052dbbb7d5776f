"""Own checks on the committed views."""
