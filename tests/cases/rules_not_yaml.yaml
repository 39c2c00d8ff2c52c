rules:
  licon.1: {deck_min: 0.17, relaxed: [0.17
