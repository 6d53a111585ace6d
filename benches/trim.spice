* Static trim code and its bits
.param code=4 tb0={code-2*floor(code/2)} tb1={floor(code/2)-2*floor(code/4)} tb2={floor(code/4)}
