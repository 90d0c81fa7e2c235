"""Python model of the altseg column: settling, wake-up, noise and CDS transfer."""
