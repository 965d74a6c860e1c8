// Model parameters with a name that the model does not have, which must stop the bench
defparam model.UNIT_RATIO_9 = 1.0;
