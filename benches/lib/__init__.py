"""Shared helpers of romsa's command benches."""
