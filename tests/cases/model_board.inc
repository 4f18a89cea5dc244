* tank for the model tests
ltkp tkp vtk 1m
rtkp tkp vtk 57.2k
.param ctank=120.15p carrier=455k
