"""The design flow: specification, coefficients, capacitor mapping, noise and allocation."""
