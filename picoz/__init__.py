"""PICOZ current reference: measurement, trim and sign-off post-processing."""
