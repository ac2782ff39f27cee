"""Phase-domain model of the sacpll charge-pump loop."""
