"""molinj: scripts, benches and measurements of the injection-locked clock multiplier."""
