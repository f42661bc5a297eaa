"""fcpll models."""
