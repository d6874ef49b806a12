"""WHIRL: wire models for long top-metal routes."""
