"""The amplifier model: stage networks, compression and the detector, from block simulations."""
