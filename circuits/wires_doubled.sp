* Wire loads doubled, the stand-in for layout on this kit
.param wire=2.0
