# Layout drawing
