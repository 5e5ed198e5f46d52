# Layout sources
