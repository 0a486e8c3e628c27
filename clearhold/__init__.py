"""clear-hold: a differential bootstrapped track-and-hold macro on SKY130."""
