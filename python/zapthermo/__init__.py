"""zapthermo: resistorless temperature-sensor channel for SKY130."""
