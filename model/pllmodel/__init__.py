"""Phase-domain model and waveform measurements of despur-ringpll."""
