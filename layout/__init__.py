"""Layout generators and the drawing kernel of ogee-prescale."""
