"""Python model of the medlar-pulse channel: sensor, channel response, photon statistics."""
