* only the gates of MA, no other pair
C0 gap VSSA 1e-14
C1 gan VSSA 1e-14
