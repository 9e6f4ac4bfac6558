kit:
  Act_a:
    value: wide
library: {}
