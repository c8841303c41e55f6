.param allrows=1
