* ceramic filter termination, floating
rsp sp inp 750
rsn sn inn 750

* external tanks, q 20, tuned to 455 khz at tt with cq and the quad's gates
ltkp tkp vtk 1m
ctkp tkp vtk {ctank}
rtkp tkp vtk 57.2k
ltkn tkn vtk 1m
ctkn tkn vtk {ctank}
rtkn tkn vtk 57.2k

* rated output load
cload dout 0 10p
rload dout 0 1meg

.param ctank=120.15p carrier=455k
